Setting the tail pin
====================

The tail-cancellation stage subtracts the output of pair B, whose inputs are low-passed at about 500 ns, from that of pair A with a weight set by the voltage on ``vtail``. The weight sets a zero that cancels the slow ion tail of the chamber signal, so the right setting depends on the chamber's tail. ``vtail`` is set as a fraction of vdd (``vtail_frac`` in the benches), and the setting is chosen once and held at every corner. The specification's tail row asks that ``shp`` return within 5 percent of its peak by 600 ns after the peak, for a current with 10 ns and 1 us time constants whose slow part has 1 percent of the fast part's amplitude.

Procedure
---------

Set the tail pin for a chamber as follows.

1. Measure the pulse at ``shp`` in track (``strobe`` low), in the range you will use, either from a chamber signal or from a pulser whose current has the chamber's tail (in the simulation, the stepped RC network of ``benches/tail.sp``, which you can give the chamber's two time constants and charge split).
2. Take the baseline as the mean over the 200 ns before the pulse, and the residual as the largest distance of ``shp`` from the baseline from 600 ns after the peak on, in percent of the peak height. Note the undershoot, the deepest dip below the baseline after the peak, as well.
3. Step ``vtail`` over 0.30 to 0.60 times vdd. A single chip at room temperature shows only its own shaping, but over process and temperature the shaping time moves by a factor of about 0.82 to 1.2, which is what the fast_hot and slow_cold corners give. Choose the setting with the smallest worst residual over tt, slow_cold and fast_hot, not the minimum at tt alone.
4. Hold that fraction of vdd at every corner, and check the residual of the other range at it.

For the specified chamber input, ``make tail_setting`` does steps 1 to 3 in simulation and writes the plot and the tables below.

Method
------

For each corner, range and setting, ``make tail_setting`` runs the sign-off's ``tail`` bench through the records' configuration, whose post script (``scripts.tail``) prints the residual, undershoot and peak. The script checks in each run's deck that both settings reached it and reads the signed value at 600 ns from the run's ``shp``. The grid steps by 0.025 of vdd (82.5 mV at tt), so the setting is known to that step. Straight lines between the steps then give an estimate of the best setting between them, and the three corners run once more there, rounded to 0.0025 (``python3 -m scripts.tail_setting refine`` runs these alone). To write the plot and the tables again from the runs under ``build/tail_setting``, use ``python3 -m scripts.tail_setting doc``. Mismatch is left out, so these are the nominal circuit's figures, while the sign-off's tail row adds 10 mismatch samples at each corner.

The signed value at 600 ns is ``shp`` less its baseline exactly 600 ns after the peak. It is positive where the tail is left over and negative in an undershoot. Its change per 10 mV of ``vtail`` is fitted over the settings within 0.05 of vdd of the chosen one. Multiply it by 8.25 for the move that one step of the grid makes.

.. image:: tail_residual_vs_vtail.png

.. include:: tables/tail_setting.rst

Reading
-------

The benches hold ``vtail`` at 0.45 of vdd, the setting chosen when the channel was simulated from its schematics. On the drawn channel the grid's best step is 0.475, and the check runs between the steps confirm it, but it lowers the worst residual over the three corners by only about 0.15 percent of the peak (tables above). That is small against the specification's 5 percent and against the spread that mismatch adds in the sign-off's tail row, so the benches and the datasheet keep 0.45. The residual stays inside the limit over the whole sweep at every corner and in both ranges, so the setting is not critical for the specified chamber, but a chamber with another tail needs its own setting by the procedure above.
