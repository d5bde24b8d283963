Long runs
=========

These runs are too long for CI. Each is a plain ngspice deck in ``benches/`` that ``signoff sim`` runs through ``long_runs/klostrip_long_runs.toml``, so that the corners and models are the sign-off's own. Every figure comes from runs on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them.

The figures come from ``make long_runs`` started on 2026-12-23 16:11 UTC (commit f02579e). To rerun them, use ``make long_runs`` (``JOBS=2`` by default). To rewrite this page from the runs under ``build/long_runs``, use ``python3 -m scripts.long_runs doc``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Value
     - Run time (s)
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``settle_us``
     - 26.01
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``height_20us_mv``
     - 818.2
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``error_20us_pct_fs``
     - 0.0397
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``height_50us_mv``
     - 818.2
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``error_50us_pct_fs``
     - 0.0423
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``height_200us_mv``
     - 817.9
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``error_200us_pct_fs``
     - 0
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``baseline_20us_mv``
     - 2.729
     - 76
   * - Range change to low, 400 fC at 20, 50 and 200 us, slow_cold
     - ``baseline_50us_mv``
     - 0.009
     - 76
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``reference_mv``
     - 379.2
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``height_2us_mv``
     - 396.6
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``error_2us_pct``
     - 4.603
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``baseline_2us_mv``
     - -55.17
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``height_5us_mv``
     - 379.3
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``error_5us_pct``
     - 0.026
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``baseline_5us_mv``
     - -0.758
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``height_20us_mv``
     - 379.1
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``error_20us_pct``
     - -0.032
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, tt
     - ``baseline_20us_mv``
     - -0.005
     - 63
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``reference_mv``
     - 381.1
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``height_2us_mv``
     - 408.5
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``error_2us_pct``
     - 7.197
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``baseline_2us_mv``
     - -91.97
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``height_5us_mv``
     - 381.7
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``error_5us_pct``
     - 0.14
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``baseline_5us_mv``
     - -1.693
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``height_20us_mv``
     - 381.1
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``error_20us_pct``
     - 0.005
     - 58
   * - 1.5 pC, then 75 fC at 2, 5 and 20 us, high range, slow_cold
     - ``baseline_20us_mv``
     - 0.124
     - 58
   * - 1 ms of track, then full scale held, low range, fast_hot
     - ``boost_sag_mv``
     - 135.9
     - 196
   * - 1 ms of track, then full scale held, low range, fast_hot
     - ``long_err_pct``
     - 0.04561
     - 196
   * - 1 ms of track, then full scale held, low range, fast_hot
     - ``short_err_pct``
     - -0.03877
     - 196

Range change
------------

The deck switches ``range_hi`` from high to low 80 us after the supply ramp, at slow_cold, and injects 400 fC at 20, 50 and 200 us after the switch, with the channel in track throughout. The baseline at ``shp`` is judged against its mean over the 5 us before the last pulse, with each pulse and the 6 us after it left out. It is still 2.73 mV above its final value just before the 20 us pulse, and within 0.1 percent of full scale (0.8 mV) from the end of that pulse's window, so the settle time lies between 20 and 26 us (the table gives the bound of 26 us). The pulses at 20 and 50 us read within 0.05 percent of full scale of the one at 200 us. The replica switches range with the main stage, so the 190 us step of the design review does not occur, and the wait of 60 us after a range change that the plan gives is more than enough.

.. image:: long_run_range_change.png

Overload recovery
-----------------

A 75 fC reference hit comes 10 us before a 1.5 pC hit in the high range (ten times full scale), and 75 fC hits follow at 2, 5 and 20 us after it. Each height is the peak less the mean of ``shp`` over the 200 ns before the hit. At 2 us the baseline is still 55.2 mV (tt) and 92.0 mV (slow_cold) below its rest, and the hit reads 4.6 and 7.2 percent high against the reference, so a hit within 2 us of an overload is lost. At 5 us the baseline is within 0.8 and 1.7 mV and the hit within 0.03 and 0.14 percent, and at 20 us the channel has recovered (0.03 percent).

.. image:: long_run_overload_tt.png

.. image:: long_run_overload_slow_cold.png

Boost leak over a long track
----------------------------

The deck takes a pedestal after a first strobe, tracks for 1 ms at fast_hot in the low range, and then holds a full-scale pulse at its peak. A second full-scale pulse after 2.5 us of track gives the reference. ``boost_sag_mv`` is the fall of the gate's boost over ``shp`` during the 1 ms, and the two errors are the held step against the shaper's step, in percent of full scale.

The boost sags by 136 mV in 1 ms, from 3.21 to 3.08 V over ``shp``, and the held step after the long track is 0.046 percent of full scale against -0.039 percent after the short one, so 1 ms of track moves the held value by 0.085 percent of full scale, well inside the ``hold`` row's 1 percent. The same deck on the track-and-hold as it was before the boost-path fix of the design notes gave a sag of 142 mV from a boost of 3.38 V, and a move of 0.097 percent (``signoff sim long_runs/klostrip_long_runs.toml long_track --corner fast_hot --at range_hi=0``, schematic). The 43 mV in 1 ms of the design notes' earlier boost-leak note is not reproduced by this deck, which reads the gate against ``shp`` 5 us after the pedestal strobe and 10 ns before the pulse.

The first pass finds the peak on 5 ns steps and the main run uses 20 ns steps (the simulator cuts them at every edge and pulse), which keeps the run near 5 minutes on one core. The long and short holds are measured on the same steps.
