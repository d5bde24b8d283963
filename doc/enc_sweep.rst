ENC against strip capacitance
=============================

The channel is specified for 150 pF of strip capacitance. This page gives the equivalent noise charge (ENC) of the high range at 100 ns peaking against the capacitance on ``in``, from 0 to 200 pF in steps of 25 pF, at the corners tt, slow_cold and fast_hot. Use it to judge the noise with strips shorter or longer than the specified ones.

.. image:: enc_vs_strip.png

Method
------

Each point is the sign-off's ``enc`` bench with its strip capacitance (the parameter ``cstrip``) set. The ENC is the integrated output noise of ``.noise`` at ``shp`` divided by the gain per electron, which is measured at every point from a 10 fC pulse through the same bench, so each ENC is divided by the gain of its own point. The track-and-hold is in track, and the kT/C noise of its hold capacitor is not included. Mismatch is left out.

The straight lines are fitted from 50 to 200 pF at tt and at the worst corner at 150 pF. The curves flatten below 50 pF, so the lines do not hold there.

The bench's post script integrates each device's noise spectrum and sums the devices of each block in quadrature. Together with the bench's own sources the shares add up in quadrature to the ENC of their point within 1 percent, which the post script checks.

``make enc_sweep`` runs the bench at each corner and capacitance through the records' configuration, checks in each run's deck that ``cstrip`` reached it, and writes the plot and the tables below with ``scripts/enc_sweep.py``. To write them again from the runs under ``build/enc_sweep``, use ``python3 -m scripts.enc_sweep doc``.

.. include:: tables/enc_sweep.rst

Reading
-------

The ENC grows about linearly with the strip capacitance above 50 pF, because the series noise of the input transistor dominates there, and the preamplifier carries most of it at every point. The gain per electron changes little over the sweep. Note that the preamplifier's loop stability is shown at 150 pF only (the ``loop`` bench), and this page does not show that the loop stays stable on a much smaller strip capacitance.
