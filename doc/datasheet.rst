Klostrip datasheet
==================

Klostrip reads one cathode strip of a wire chamber. A positive charge on up to 150 pF of strip capacitance gives a semigaussian pulse of 100 ns peaking at ``shp`` and a held sample of its peak at ``out``. The channel runs from one 3.3 V supply (3.0 to 3.6 V) over -20 to 85 C on IHP SG13G2, draws 7.1 mW, and has two gain ranges, 5.0 mV/fC (750 mV full scale, 150 fC) and 2.0 mV/fC (800 mV full scale, 400 fC). The slow ion tail of the chamber signal and the preamplifier's own feedback pole are removed by a weighted subtraction of two emitter-coupled npn13G2 pairs, whose weight you set with the analog pin ``vtail``. The chain is DC coupled from ``in`` to ``out``, and its reference ``pref`` comes from a filtered replica of the input stage, so the baseline does not move with the hit rate through any coupling capacitor.

Block diagram
-------------

::

              range_hi                      vtail                                     strobe
                 |                            |                                          |
   in --+--[ preamp            ]--pout--[ tailcancel          ]--[ integrator ]--[ integrator_se ]--shp--[ trackhold          ]-- out
        |  [ npn13G2 input,    ]        [ pair A - w * pair B ]    first pole     second pole,          [ bootstrapped switch ]  50 pF
      Cd   [ cascode, Cf Rf by ]--pref--[                     ]                   single-ended          [ 2 pF, PMOS follower ]
    150 pF [ range, replica    ]
                         ibias --[ bias: mirrors and cascode rails for every block ]

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Levels
   * - ``in``
     - input
     - Strip input. Positive charge gives a positive pulse at ``shp`` and ``out``.
     - DC at one Vbe, 0.65 V (fast_hot) to 0.79 V (slow_cold). Do not couple a DC current into it.
   * - ``shp``
     - output
     - Shaper output, loaded only by the track-and-hold.
     - Baseline 0.74 V (fast_hot) to 0.87 V (slow_cold), full scale +750 mV (high range) or +800 mV (low range)
   * - ``out``
     - output
     - Track-and-hold output. It changes only while ``strobe`` is high and keeps the last sample in track.
     - ``shp`` plus the follower's level shift, about 0.87 V at tt. Drives up to 50 pF.
   * - ``range_hi``
     - input
     - Gain range, static.
     - vdd selects 5.0 mV/fC, 0 V selects 2.0 mV/fC. About 555 k to ground.
   * - ``trim0``, ``trim1``, ``trim2``
     - input
     - Time-constant trim code c = trim0 + 2 trim1 + 4 trim2, static. Every shaping time constant scales by 0.76 + 0.06 c, and code 4 is the unit code. Shared by all channels of a chip (section Time-constant trim).
     - CMOS levels of vdd. About 185 k to ground each (three 555 k dividers to 0.9 of the pin).
   * - ``vtail``
     - input
     - Tail setting. It sets the weight of the subtracted pair.
     - Analog, 0 V to vdd, 0.45 times vdd for the specified chamber
   * - ``strobe``
     - input
     - Low tracks, high holds.
     - CMOS levels of vdd. About 590 k to ground.
   * - ``ibias``
     - input
     - Reference current for every bias of the channel.
     - 10 uA into the pin
   * - ``vdd``, ``vss``
     - supply
     - Supply and ground.
     - 3.3 V nominal, 3.0 to 3.6 V

The top subcircuit is ``channel`` in ``circuits/channel.spice``, with the ports ``in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd vss``.

Operation
---------

Set ``vtail`` to 0.45 times vdd for the specified chamber, or by the procedure below for another one. After power-up the baseline settles within 0.1 percent of full scale in about 72 us at slow_cold, so wait 80 us before the first measurement. Give one strobe after power-up and discard it before you use ``shp`` or ``out``. After some supply ramps the sampling switch stays unboosted until that strobe, with the hold capacitor off ``shp``, so ``shp`` reads too much gain and peaks early until then (design notes, Benches that waited for the power-up). After a change of ``range_hi``, wait 30 us. Take the pedestal of ``out`` from a strobe on the quiet baseline and subtract it from each held sample. The track-start kick on ``shp`` grows with the held sample. A hit whose peak comes 150 ns after the end of the hold of a full-scale sample still reads more than 1 percent of full scale high, so keep a hit's peak further from the end of a hold (design notes, Strobe kicks on the shaper).

Results
-------

Every row holds at tt (3.3 V, 27 C), slow_cold (ss, wcs passives and bipolars, 3.0 V, -20 C) and fast_hot (ff, bcs, 3.6 V, 85 C). The transistor and model figures come from ``signoff run signoff/klostrip.toml`` in ``.ci/run`` on a clean clone (commit dafe328, 2026-12-25, at the unit trim code), with every block extracted from its layout and estimated loads of 10 fF on the bias lines between the blocks. Rows with samples include 10 fixed mismatch samples at each of their corners. The pile-up records (mean level, fraction in pile-up, held spread) and the ENC slope come from ``make model_records`` and ``make enc_sweep`` started 2026-12-25 01:06 UTC at commit 4814d6d on the same circuits (pages "Channel model" and "ENC against strip capacitance"). The pile-up row itself comes from the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value over corners
     - Source
   * - ENC, 150 pF, high range
     - at most 4500 e (stretch 3500)
     - 2155 to 2502 e
     - extracted blocks, ``.noise``
   * - Gain, high range, with mismatch
     - 4.0 to 6.0 mV/fC
     - 4.83 to 5.16 mV/fC
     - extracted blocks
   * - Gain, low range, with mismatch
     - 1.6 to 2.4 mV/fC
     - 1.94 to 2.07 mV/fC
     - extracted blocks
   * - Peaking time, both ranges
     - 80 to 120 ns
     - 86.5 to 115.0 ns
     - extracted blocks
   * - Nonlinearity, six charges to full scale
     - at most 1 % FS
     - 0.036 to 0.164 % FS
     - extracted blocks
   * - Nonlinearity with mismatch, both ranges
     - at most 1 % FS (own row)
     - 0.013 to 0.268 % FS
     - extracted blocks
   * - Tail residual from 600 ns after the peak, with mismatch
     - at most 5 % of peak
     - 0.13 to 2.21 %
     - extracted blocks
   * - Held step against the shaper peak after 10 us
     - at most 1 % FS
     - 0.079 to 0.172 % FS
     - extracted blocks
   * - Held step with mismatch, both ranges
     - at most 1 % FS (own row)
     - 0.066 to 0.220 % FS
     - extracted blocks
   * - Largest MOS gate voltage at 3.6 V
     - at most 3.6 V (own row)
     - 3.5995 to 3.5999 V
     - extracted blocks
   * - Power at tt, either range
     - at most 8 mW
     - 7.06 to 7.13 mW
     - extracted blocks
   * - Largest npn13G2 Vce at 3.6 V
     - at most 1.5 V
     - 1.18 to 1.40 V
     - extracted blocks
   * - Loop phase margin, main and replica loop
     - at least 60 deg
     - 74.1 to 83.2 deg
     - schematic sub-blocks of the preamplifier with the extracted bias block
   * - Channel from power-up, 75 fC, held step
     - 300 to 450 mV
     - 356 to 378 mV
     - extracted blocks
   * - Model against transistors, pulse peak
     - at most 3 %
     - 0.02 to 0.51 %
     - model against the extracted blocks
   * - Baseline shift at 100 kHz, full-scale hits, hits outside pile-up
     - at most 1 % FS (stretch)
     - 0.0008 to 0.038 % FS
     - model against the extracted blocks
   * - Mean level that a hit finds at 100 kHz, full-scale hits, pile-up included
     -
     - 1.32 to 1.89 % FS
     - model, ``make model_records``
   * - Hits in pile-up at 100 kHz (another hit in the 2 us before)
     -
     - 18.2 %
     - model, ``make model_records``
   * - Held amplitude spread at 100 kHz, hits outside pile-up, rms
     -
     - 0.012 to 0.082 % FS
     - model, ``make model_records``
   * - ENC slope, 50 to 200 pF
     -
     - 6.8 e/pF (tt), 9.6 e/pF (fast_hot)
     - extracted blocks, ``make enc_sweep``
   * - Preamplifier area
     - at most 40000 um2 (stretch)
     - 81839 um2, missed
     - layout, commit 7605807

Time-constant trim
------------------

Every shaping time constant is rppd times cap_cmim, whose joint spread over the supply, temperature and process ranges (1.52) is wider than the 80 to 120 ns peaking window. The static code c = trim0 + 2 trim1 + 4 trim2 scales them together by 0.76 + 0.06 c, so that the peaking time follows the scale and the gain stays. Code 4 is the unit code, the untrimmed channel. Choose a chip's code from its peaking time at 27 C and 3.3 V, the code whose peaking time is nearest 100 ns, and hold it over temperature and supply. The pins are shared by every channel of a chip.

.. list-table::
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high / low range (ns)
     - Gain, high / low range (mV/fC)
   * - 0
     - 0.76
     - 73.1 / 72.1
     - 5.103 / 2.046
   * - 1
     - 0.82
     - 80.3 / 79.4
     - 5.116 / 2.049
   * - 2
     - 0.88
     - 87.8 / 86.9
     - 5.074 / 2.031
   * - 3
     - 0.94
     - 94.0 / 93.0
     - 5.058 / 2.023
   * - 4 (unit)
     - 1.00
     - 100.0 / 99.0
     - 5.050 / 2.023
   * - 5
     - 1.06
     - 105.6 / 104.6
     - 5.029 / 2.013
   * - 6
     - 1.12
     - 111.7 / 110.7
     - 4.984 / 1.995
   * - 7
     - 1.18
     - 116.9 / 115.8
     - 4.964 / 1.985

The table is the pulse bench at tt (27 C, 3.3 V) from ``make trim_search`` at commit 0ddbc70, with every block extracted (page "Trim search", which gives every code at five corners of process and passives). At their chosen codes the corners peak within 98.6 to 101.8 ns (high range) at 27 C and 3.3 V, and the ``trim`` bench runs each at the corner's own temperature and supply (99.0 to 101.5 ns, gains within 1.6 percent of the unit code's, ``trim`` bench in the clean-clone run above). Every crossing of the ranges whose pulse bench ran peaks within 90 to 110 ns at the code of its process (page "Crossings").

ENC against strip capacitance
-----------------------------

The ENC grows with the strip capacitance through the input transistor's series noise. Between 50 and 200 pF it rises by 6.8 e/pF at tt (1278 e extrapolated to 0 pF) and by 9.6 e/pF at fast_hot, the worst corner. The figure is the ``enc`` bench with its strip capacitance set, in the high range, from ``make enc_sweep`` started 2026-12-25 01:06 UTC at commit 4814d6d with every block extracted (page "ENC against strip capacitance", which gives the table). Every point is far inside the 4500 e limit, which is set at 150 pF.

.. image:: enc_vs_strip.png

Setting the tail pin
--------------------

Measure the pulse at ``shp`` in track for the chamber's signal (or a pulser with the chamber's tail), take the residual as the largest distance from the baseline from 600 ns after the peak on in percent of the peak, step ``vtail`` from 0.30 to 0.60 times vdd, and choose the setting with the smallest worst residual over the shaping scaled by 0.8 and 1.2 (in simulation, the fast_hot and slow_cold corners), then hold it at every corner. For the specified input (10 ns and 1 us parts of equal charge) the benches hold 0.45 times vdd, the setting chosen when the channel was simulated from its schematics. On the drawn channel the sweep's best step is 0.475, with a worst residual of 0.76 percent of the peak against 0.91 percent at 0.45, a difference that is small against the 5 percent row, so 0.45 is kept. The residual changes by about 0.05 percent of the peak per 10 mV of ``vtail`` near the setting, and a setting too high turns the tail into an undershoot. The plot comes from ``make tail_setting`` started 2026-12-25 01:06 UTC at commit 4814d6d with every block extracted (page "Setting the tail pin", with the full procedure and table).

.. image:: tail_residual_vs_vtail.png

Pulse shapes
------------

A half-scale delta charge peaks 99.5 ns (high range) and 98.5 ns (low range) after the input, with a width of 139 ns at half maximum. The chamber current peaks about 14 ns later and returns within 1 percent of its peak 456 ns after the input. A delta charge, which lacks the chamber's tail, undershoots by 8.3 percent and returns within 1 percent only after 1.6 us, so a test pulse without the tail shows that undershoot. The figures come from ``make pulse_shapes`` at tt, started 2026-12-25 01:06 UTC at commit 4814d6d with every block extracted (page "Pulse shapes").

.. image:: pulse_shapes.png

Range change and overload
-------------------------

After a change from the high to the low range the baseline is back within 0.1 percent of full scale by 26 us at slow_cold, and 400 fC pulses at 20, 50 and 200 us after the change agree within 0.07 percent of full scale. After an overload of 1.5 pC (ten times full scale) the baseline is 50 mV (tt) to 73 mV (slow_cold) low 2 us later, where a 75 fC hit reads 4.3 (tt) and 3.8 percent (slow_cold) high, and back within 1.4 mV by 5 us, where the same hit reads within 0.08 (tt) and 0.06 percent (slow_cold). After 1 ms in track at fast_hot the boost of the sampling switch has sagged by 113 mV, and a full-scale sample holds within 0.16 percent of full scale of one taken after a short track. These figures come from ``make long_runs`` started 2026-12-25 01:06 UTC at commit 4814d6d with every block extracted (page "Long runs", with its plots).

Layout
------

Every block is placed from the kit's PCells by a short KLayout script in ``layout/``, with the matched devices interleaved in their rows (ABBA for pairs, common centroid for the weight diodes and devices of the tail stage, end dummies where the row ends would differ), and the sign-off simulates every block from its extracted netlist. Each block has no DRC error in the kit's KLayout deck, and LVS matches its schematic (``signoff run signoff/NAME.toml``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - ``preamp``
     - 258.2 x 317.0 um
     - 81839 um2
   * - ``bias``
     - 230.9 x 92.2 um
     - 21284 um2
   * - ``tailcancel``
     - 252.3 x 401.2 um
     - 101240 um2
   * - ``integrator``
     - 149.1 x 114.7 um
     - 17101 um2
   * - ``integrator_se``
     - 163.7 x 118.6 um
     - 19411 um2
   * - ``trackhold``
     - 238.7 x 145.2 um
     - 34657 um2

The blocks are not yet placed together; the channel's bias lines carry an estimated 10 fF each between the blocks.

.. image:: preamp_layout.png

.. image:: tailcancel_layout.png

.. image:: trackhold_layout.png

Channel model
-------------

The real-number SystemVerilog model in ``model/`` runs in Icarus Verilog. It covers the preamplifier's charge gain, feedback pole, loop doublet, rise and clamp, the tail stage's pair A and weighted pair B with their zero and poles, the two integrators and the output stage's static curve, the ``shp`` pedestal, the track-and-hold's pedestal and droop, and the noise. Its parameters come from block runs at the same corner on the netlists that the sign-off simulates, and the sign-off's ``model`` bench compares its peak with the same half-scale pulse on the transistors. At every corner and range its half-scale peak lies within 0.51 percent of the transistors' (the limit is 3 percent) and its ENC within 2.1 percent, and at tt its linearity sweep lies within 0.31 percent of full scale of the six transistor points of the linearity bench. With a full-scale chamber hit at every arrival of a 100 kHz Poisson train, the hits with no other hit in the 2 us before them find the baseline shifted by 0.0008 to 0.038 percent of full scale, which meets the 1 percent stretch row, and their held amplitude spreads by 0.012 to 0.082 percent rms. The 18.2 percent of hits that arrive within 2 us of another one ride on its pulse, which takes the mean level that a hit finds to 1.32 to 1.89 percent of full scale (the rate times the area of one hit's response) and spreads the held amplitude of all hits by 4.1 to 6.0 percent rms. These come from ``make model_records`` started 2026-12-25 01:06 UTC at commit 4814d6d with every block extracted. It leaves out power-up, range change, mismatch, the strobe kicks, 1/f noise and recovery from overload beyond the two clamps. The page "Channel model" gives the parameters, the linearity sweep to twice full scale and the pile-up record.
