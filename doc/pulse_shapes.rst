Pulse shapes
============

The plot shows ``shp`` at tt in both ranges for a charge of half full scale (75 fC in the high range, 200 fC in the low range), first as a delta charge through the 1 pF injection capacitor and then as the chamber's current with 10 ns and 1 us time constants and equal charge in both parts, as in the pulse and tail benches. Each curve is ``shp`` less its mean over the 200 ns before its input, and the triangles mark the peaks.

.. image:: pulse_shapes.png

Method
------

Times count from the middle of the input's 1 ns edge. The peaking time is read on the 1 ns output grid of the run. The return is the last time that ``shp`` lies more than 1 percent of its peak from the baseline, within the 6 us after a delta charge and the 5 us after the chamber input. The deck ``benches/pulse_shapes.sp`` keeps both inputs on ``in`` for the whole run, so the injection capacitor and the chamber network (0.75 pF in the high range, 2 pF in the low range) add to the 150 pF of strip capacitance for both pulses, where the pulse bench has only the injection capacitor and the tail bench only the network. Mismatch is left out.

``make pulse_shapes`` runs the deck in both ranges through the records' configuration, whose post script (``python3 -m scripts.pulse_shapes figures``) prints the figures, and ``scripts/pulse_shapes.py`` writes the plot and the tables below. To write them again from the runs under ``build/pulse_shapes``, use ``python3 -m scripts.pulse_shapes doc``.

.. include:: tables/pulse_shapes.rst

Reading
-------

A delta charge undershoots in both ranges and comes back within 1 percent of its peak much later than the chamber current does, because the tail stage subtracts a slow tail that a delta charge does not have. A test pulse without the chamber's tail will therefore show that undershoot. The chamber current is the input that the tail setting was chosen for, and it returns within 1 percent of its peak soonest.
