Long runs
=========

These runs are too long for CI. Each is a plain ngspice deck in ``benches/`` that ``signoff sim`` runs through the long runs' configuration in ``records/``, so that the corners and models are the sign-off's own. ``make long_runs`` runs them, and ``scripts/long_runs.py`` writes the plots and the tables below. To write them again from the runs under ``build/long_runs``, use ``python3 -m scripts.long_runs doc``.

Range change
------------

The deck switches ``range_hi`` from high to low 80 us after the supply ramp, at slow_cold, and injects 400 fC at 20, 50 and 200 us after the switch, with the channel in track throughout. The baseline at ``shp`` is judged against its mean over the 5 us before the last pulse, with each pulse and the 6 us after it left out. The settle time is bounded by the first pulse whose window ends with the baseline within 0.1 percent of full scale (0.8 mV).

.. image:: long_run_range_change.png

Overload recovery
-----------------

A 75 fC reference hit comes 10 us before a 1.5 pC hit in the high range (ten times full scale), and 75 fC hits follow at 2, 5 and 20 us after it. Each height is the peak less the mean of ``shp`` over the 200 ns before the hit, and each error is against the reference hit.

.. image:: long_run_overload_tt.png

.. image:: long_run_overload_slow_cold.png

Boost leak over a long track
----------------------------

The deck takes a pedestal after a first strobe, tracks for 1 ms at fast_hot in the low range, and then holds a full-scale pulse at its peak. A second full-scale pulse after 2.5 us of track gives the reference. ``boost_sag_mv`` is the fall of the gate's boost over ``shp`` during the 1 ms, and the two errors are the held step against the shaper's step, in percent of full scale. The first pass finds the peak on 5 ns steps and the main run uses 20 ns steps (the simulator cuts them at every edge and pulse), which keeps the run near 5 minutes on one core. The long and short holds are measured on the same steps.

.. include:: tables/long_runs.rst

Reading
-------

After the range change the baseline is still a few millivolts above its final level just before the 20 us pulse and within 0.1 percent of full scale from the end of that pulse's window, so ``settle_us`` is an upper bound and the settle time lies between 20 us and that bound. The three pulses after the change read within a small fraction of a percent of full scale of each other. The replica switches range with the main stage, so a wait of 30 us after a range change is enough.

Two microseconds after an overload of ten times full scale the baseline is still tens of millivolts low and a 75 fC hit reads several percent high, so a hit that soon after an overload is lost. By 5 us the baseline is within about 1.5 mV and the hit within 0.1 percent, and by 20 us the channel has recovered.

After 1 ms of track the boost of the sampling switch has sagged by about a tenth of a volt, and the held step after the long track differs from the one after the short track by less than 0.2 percent of full scale, far inside the ``hold`` row's 1 percent.
