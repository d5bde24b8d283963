Channel model
=============

The channel model is a real-number SystemVerilog model in ``model/`` that runs in Icarus Verilog. One module stands for each block: the preamplifier's charge gain with its feedback pole, the doublet of its loop's finite gain, two rise poles and the clamp of its feedback node; the tail stage as pair A's lead-lag less the weight times pair B behind its filter, through the collector pole; the two integrators with their output poles, the second bent by the output stage's static curve at the ``shp`` baseline; and the track-and-hold with its pedestal and droop. The noise is a seeded white current and a white series voltage at the input. Time advances in 1 ns steps, and on the tails of the pile-up record in 5 ns steps up to 3 us after a hit and 20 ns steps beyond.

``scripts/model.py`` is the sign-off's ``model`` bench. At each corner and range it runs the blocks as the sign-off simulates them inside the biased channel: AC at five tail settings, ``.noise``, a DC sweep of the input current, and a transient with a half-scale charge and a strobe on the baseline. It fits each block's transfer between its own nodes from 20 kHz to 20 MHz, refers the output noise to the input, writes the parameters, runs the model and compares the peak with the same pulse on the transistors.

Records
-------

``make model_records`` runs the ``model`` bench of the sign-off's configuration at each corner and the linearity bench at tt in both ranges, then the model's sweeps, and ``scripts/model_records.py`` writes the plot and the tables below. The agreement table gives the peak at ``shp`` of a half-scale delta charge (75 fC high range, 200 fC low range) and the ENC with 150 pF (model noise over 500 us of output).

The model's linearity sweep runs 61 delta charges from zero to twice the full-scale charge at tt (150 fC high range, 400 fC low range), with the parameters of the model bench at tt. The transistor points are the six charges of the linearity bench at tt. Nonlinearity is the largest deviation from the least-squares line up to full scale.

.. image:: model_linearity.png

Pile-up
~~~~~~~

The pile-up record runs 10,000 chamber hits (10 ns and 1 us parts of equal charge) at 100 kHz Poisson arrivals with a fixed seed, each hit's charge set so that an isolated hit peaks at full scale (750 mV, high range), with the noise off. The model writes the level of ``shp`` less the quiet baseline just before each hit, the held step of every hit that finds the track-and-hold in track (strobed at the isolated hit's peak time and read 500 ns later), and the isolated hit's response over 10 us. ``scripts/pileup.py`` computes the figures from that record, all in percent of full scale.

A hit is in pile-up when another hit arrived in the 2 us before it, about 17 peaking times. By then an isolated full-scale hit has spent its main lobe and lies on its slow tail, so the hits outside pile-up find the baseline plus the tails of older hits, whose mean is the rate times the area of the response beyond 2 us. A longer window would take more of that tail out of the figure, so 2 us is the conservative choice. The baseline shift is a size, so that a shift of either sign counts against the row.

.. list-table:: Figures of the pile-up record
   :header-rows: 1

   * - Figure
     - What it measures
   * - ``pileup_shift_pct``
     - Baseline shift, the size of the mean level that the hits outside pile-up find (the stretch row ``pileup``, at most 1 % FS)
   * - ``pileup_clean_level_pct``
     - The same mean level with its sign
   * - ``pileup_mean_level_pct``
     - Mean level that every hit finds, pile-up included. For Poisson arrivals it is the rate times the area of one hit's response (Campbell's theorem), whatever the baseline does
   * - ``pileup_campbell_pct``
     - The rate times the isolated hit's area, for comparison with the mean level
   * - ``pileup_fraction_pct``
     - Hits in pile-up, in percent of all hits
   * - ``pileup_clean_held_spread_pct``
     - Rms spread of the held step over the hits outside pile-up that no other hit follows before their strobe
   * - ``pileup_held_shift_pct``, ``pileup_held_spread_pct``
     - Mean and rms spread of the held step over every strobed hit, less the isolated peak
   * - ``pileup_area_ns``, ``pileup_late_area_ns``
     - Area of the isolated hit's response over its peak, in all and beyond 2 us
   * - ``pileup_return_ns``
     - Time after an isolated hit from which ``shp`` stays within 0.01 % FS of the baseline

.. include:: tables/model.rst

Reading
-------

The mean level follows the mean hit amplitude, so a full-scale hit at every arrival is its worst case. Over 10,000 hits its statistical error is about 0.1 % FS (one sigma, from batches of 500 hits at tt), which is why it differs from the rate times the area by up to that much. It is kept as a record, because it measures the rate of pile-up rather than a movement of the baseline.

Coverage
--------

The model covers gain, shaping, the tail weight, the ``shp`` pedestal, the output stage's static curve and the preamplifier's clamp, the track-and-hold's pedestal and droop, and the noise. It leaves out the power-up and the replica's 5 us filter (it starts settled), the range change, mismatch, the strobe kicks on ``shp``, the noise's 1/f part and the track-and-hold's own noise, and any recovery from overload beyond the two clamps. Its peak comes 3 to 5 ns later than the transistors' because each block adds one step.

Each block updates its state with the input of the same step, which is accurate at 1 ns but biases the slow parts of the response at longer steps. At tt, on the 5 ns tails of the pile-up record, a full-scale chamber hit reads 0.07 % FS high 1 us after it, so the level outside pile-up reads about 0.001 % FS high and the mean level about 0.01 % FS high (design notes, Baseline shift at 100 kHz, on the circuit of that note). The 20 ns steps from 3 us on move the level outside pile-up by a further 0.003 % FS. The isolated hit of the record runs at 1 ns.
