Channel model
=============

The channel model is a real-number SystemVerilog model in ``model/`` that runs in Icarus Verilog. One module stands for each block: the preamplifier's charge gain with its feedback pole, the doublet of its loop's finite gain, two rise poles and the clamp of its feedback node; the tail stage as pair A's lead-lag less the weight times pair B behind its filter, through the collector pole; the two integrators with their output poles, the second bent by the output stage's static curve at the ``shp`` baseline; and the track-and-hold with its pedestal and droop. The noise is a seeded white current and a white series voltage at the input. Time advances in 1 ns steps, and in 20 ns steps on the tails of the pile-up record.

``scripts/model.py`` is the sign-off's ``model`` bench. At each corner and range it runs the blocks as the sign-off simulates them (the extracted preamplifier with its fingers joined, the other blocks as schematics) inside the biased channel: AC at five tail settings, ``.noise``, a DC sweep of the input current, and a transient with a half-scale charge and a strobe on the baseline. It fits each block's transfer between its own nodes from 20 kHz to 20 MHz, refers the output noise to the input, writes the parameters, runs the model and compares the peak with the same pulse on the transistors.

Agreement
---------

Peak at ``shp`` of a half-scale delta charge (75 fC high range, 200 fC low range) and ENC with 150 pF (model noise over 500 us of output).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Transistors (mV)
     - Model (mV)
     - peak_err_pct (%)
     - ENC, .noise (e)
     - ENC, model (e)
   * - tt
     - high
     - 377.7
     - 377.0
     - 0.17
     - 2274
     - 2247
   * - tt
     - low
     - 405.1
     - 405.3
     - 0.05
     - 3238
     - 3208
   * - slow_cold
     - high
     - 379.5
     - 378.9
     - 0.15
     - 2158
     - 2108
   * - slow_cold
     - low
     - 407.5
     - 407.7
     - 0.03
     - 3112
     - 3046
   * - fast_hot
     - high
     - 364.7
     - 363.3
     - 0.38
     - 2481
     - 2468
   * - fast_hot
     - low
     - 392.6
     - 392.8
     - 0.04
     - 3430
     - 3431

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Charge gain (mV/fC)
     - Decay (ns)
     - Tail weight
     - Pair A zero / pole (ns)
     - Pair B filter (ns)
     - Integrator gain / tau (ns)
     - Second integrator gain / tau (ns)
     - shp base (V)
     - Pedestal (mV)
     - Preamplifier clamp (mV)
   * - tt
     - high
     - 1.007
     - 99.3
     - 0.502
     - 104 / 60
     - 496
     - 1.592 / 39.6
     - 2.698 / 40.5
     - 0.806
     - 871
     - 236
   * - tt
     - low
     - 0.410
     - 97.6
     - 0.498
     - 104 / 60
     - 496
     - 1.592 / 39.6
     - 2.698 / 40.5
     - 0.806
     - 871
     - 225
   * - slow_cold
     - high
     - 0.905
     - 120.6
     - 0.485
     - 125 / 71
     - 594
     - 1.631 / 46.7
     - 2.850 / 48.6
     - 0.873
     - 964
     - 275
   * - slow_cold
     - low
     - 0.369
     - 118.5
     - 0.480
     - 125 / 71
     - 594
     - 1.631 / 46.7
     - 2.850 / 48.6
     - 0.873
     - 964
     - 263
   * - fast_hot
     - high
     - 1.129
     - 80.5
     - 0.517
     - 84 / 50
     - 408
     - 1.542 / 33.3
     - 2.472 / 33.2
     - 0.740
     - 763
     - 199
   * - fast_hot
     - low
     - 0.462
     - 78.8
     - 0.514
     - 84 / 50
     - 408
     - 1.542 / 33.3
     - 2.472 / 33.2
     - 0.740
     - 763
     - 189

The tail weight against the tail pin at tt in the high range: 0.300 of vdd gives 0.364, 0.375 of vdd gives 0.433, 0.450 of vdd gives 0.502, 0.525 of vdd gives 0.571, 0.600 of vdd gives 0.637.

Linearity
---------

The model's sweep runs 61 delta charges from zero to twice the full-scale charge at tt (150 fC high range, 400 fC low range), with the parameters of the model bench at tt. The transistor points are the six charges of the linearity bench at tt. Nonlinearity is the largest deviation from the least-squares line up to full scale.

.. list-table::
   :header-rows: 1

   * - Range
     - Model points to full scale
     - Model gain (mV/fC)
     - Transistor gain (mV/fC)
     - Model nonlinearity (% FS)
     - Transistor nonlinearity (% FS)
     - Model less transistors, worst of six (% FS)
     - Model top
   * - high
     - 31
     - 5.024
     - 5.018
     - 0.18
     - 0.17
     - 0.16
     - 1047 mV from 1.60 FS
   * - low
     - 31
     - 2.023
     - 2.016
     - 0.30
     - 0.22
     - 0.09
     - 1030 mV from 1.40 FS

.. image:: model_linearity.png

Pile-up
-------

The pile-up record runs 10,000 chamber hits (10 ns and 1 us parts of equal charge) at 100 kHz Poisson arrivals with a fixed seed, each hit's charge set so that an isolated hit peaks at full scale (750 mV, high range), with the noise off. The baseline shift is the mean of ``shp`` just before each hit less the quiet baseline. A strobe at the isolated hit's peak time follows every hit that finds the track-and-hold in track, and its held step gives the shift and spread of the held amplitude. All in percent of full scale.

.. list-table::
   :header-rows: 1

   * - Corner
     - Baseline shift (% FS)
     - Held amplitude shift (% FS)
     - Held amplitude spread, rms (% FS)
   * - tt
     - 1.67
     - -0.09
     - 3.54
   * - slow_cold
     - 1.99
     - 0.13
     - 4.82
   * - fast_hot
     - 1.40
     - -0.98
     - 1.92

The stretch row ``pileup`` bounds the baseline shift at 1 % of full scale. A chain that is DC coupled sits, on average, at the rate times the area of its pulse, so a full-scale hit at every arrival is the worst case, and the shift falls in proportion to the mean hit amplitude.

Coverage
--------

The model covers gain, shaping, the tail weight, the ``shp`` pedestal, the output stage's static curve and the preamplifier's clamp, the track-and-hold's pedestal and droop, and the noise. It leaves out the power-up and the replica's 5 us filter (it starts settled), the range change, mismatch, the strobe kicks on ``shp``, the noise's 1/f part and the track-and-hold's own noise, and any recovery from overload beyond the two clamps. Its peak comes 3 to 5 ns later than the transistors' because each block adds one step.

Runs
----

``make model_records`` (``python3 -m scripts.model_records run 2``), started 2026-12-23 21:39 UTC at commit 09bba2d with uncommitted changes, took 13.1 minutes. It ran ``signoff sim signoff/klostrip.toml model`` at each corner and the linearity bench at tt in both ranges, then the model's sweeps. This page and ``model_linearity.png`` are written by ``scripts/model_records.py``. This page was written again from the same runs at commit b11de9f with uncommitted changes.
