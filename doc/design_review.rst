Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Reviewers who had no part in the plan worked concrete cases through it (headroom, range, stability and start-up at the worst corner with real loads, the strobe sequence, and the budgets) and reported only faults that they could show with a failing case. The plan was then fixed. A second reading of the revised plan gave R10 to R13, a later reading of the plan against the requirements gave R14, a reading of the first whole channel from its netlists, benches and the waveforms of a CI run gave R15 to R20, a reading of the drawn preamplifier and the model with a CI run on a clean clone gave R21 to R25 and R30, a reading of the plan beyond the specification gave R26 to R29, a reading of the channel after its margins and of the time-constant trim, with the channel run on a clean clone and at two crossings, gave R31 to R37, and a reading of the channel's use before its first strobe and after a hold gave R38.

Each row names the failing case, its severity, the fix that the circuits carry (or the reason for none), and the bench or test that covers it. The figures in the failing cases of R1 to R9, from the review before any circuit was drawn, are hand and numpy estimates from the kit's model cards, not simulations; later rows also give figures from simulations of the circuits.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 32 15

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The scaled replica preamplifier (1/8 current, 8 Rf) fed the pairs' reference inputs unfiltered. Its noise is 2.8 times the main stage's parallel noise and enters like signal, about 3700 e at tt and 4400 e at slow_cold.
     - The replica's output is low-passed by rhigh and cap_cmim at about 5 us before a PMOS follower that matches the signal side's gives ``pref``.
     - ``enc`` at every corner, with each device's share printed
   * - R2
     - high
     - The replica loop had no detector capacitance, so its feedback factor was 25 to 120 times the main loop's and its crossover sat near the follower and cascode poles (9 to 38 degrees by hand).
     - The replica is compensated as its own loop, and ``loop`` breaks it too and prints the smaller of the two phase margins.
     - ``loop``
   * - R3
     - high
     - Tail residual at slow_cold with ``vtail`` held at its typical value: with one zero at 600 ns the 20 percent slower shaper leaves about 6 percent of the peak.
     - Superseded by R14, which places two zeros. The tail setting is still chosen at typical and held at every corner.
     - ``tail`` at every corner, both ranges, 10 seeds
   * - R4
     - high
     - A tail pair's Vce at fast_hot, low range, 400 fC: a fixed 2.3 V collector rail gives 1.40 V at rest and about 1.55 V at full scale.
     - The collector rail is derived from the pair's emitters about 1.0 V below the collectors, and the preamplifier's excursion below its baseline is clamped about 0.25 V down. During the supply ramp, spill and hold devices limit the collectors, pair B's sources start with pair A's, two diode-connected npn13G2 limit the output difference, and pair B's cascodes take their gate from its own emitters. The row also covers the ramp.
     - ``vce`` at 3.6 V, both ranges, 1, 2 and 10 times full scale, every npn13G2 probed
   * - R5
     - high
     - Main loop in the low range at slow_cold: the crossover rises 2.5 times with Cf while the ``pfb`` follower's load grows, about 44 degrees with a 60 uA follower.
     - ``pfb`` follower at 200 uA, and the low-range switch adds capacitance on the high-impedance node so that crossover and rise stay the same in both ranges.
     - ``loop`` at every corner in both ranges, and a 400 fC pulse checked for ringing
   * - R6
     - medium
     - Peaking time: every constant is rppd times cap_cmim, whose joint spread over every crossing (1.52) is wider than the 80 to 120 ns window (1.50).
     - Centre at 99 ns, range-independent rise, every shaping constant RC, and the time-constant trim of R31.
     - ``pulse`` in both ranges at every corner, ``trim`` at every corner
   * - R7
     - medium
     - A plain bootstrapped switch charges its boost capacitor only in hold, so after the supply ramp it stays off and the first pedestal strobe holds 0 V.
     - The boost capacitor is also charged in track, so the switch conducts after the first strobe and after any length of track. After some supply ramps it stays off until that strobe, which the datasheet has the user discard.
     - ``channel`` with an early strobe straight after the ramp
   * - R8
     - medium
     - One 0.1 mA follower on the hold node slews 50 pF at 2 V/us, lags 0.56 V at the strobe and kicks 9 to 20 fC back onto the 2 pF hold capacitor. A follower gain of 0.99 alone costs 1 percent.
     - One follower with a gain of 0.997 or more reaches ``out`` through an output switch that closes just after the hold switch opens. Two followers in series were not taken, because two Vsg shifts put full scale above the 3.0 V supply.
     - ``hold`` at 10, 50 and 100 percent of full scale, both ranges, every corner
   * - R9
     - low
     - The levels table put Vbe at 0.86 V; the model card gives 0.73 V (tt), 0.79 V (slow_cold) and 0.65 V (fast_hot) at 125 uA a finger.
     - Levels corrected.
     - DC levels printed by the benches
   * - R10
     - high
     - A first fix of R1 took ``pref`` from ``pfb`` through a 20 us filter, which starts at 0 V at power-up, clips ``shp`` and takes 262 us to settle at slow_cold.
     - The replica with a 5 us filter (about 60 us to settle at slow_cold), and the pedestal is taken after the settling.
     - ``channel``, which prints the ``shp`` drift between 60 us and the pulse
   * - R11
     - medium
     - The first strobe after power-up or an operating point starts from a gate set at DC, not bootstrapped, so its pedestal differs from later ones by 0.2 to 0.5 percent of full scale.
     - A first strobe is discarded, the pedestal is taken on the next one, and the datasheet says so.
     - ``hold``, which prints the first and a repeated pedestal against the pedestal
   * - R12
     - medium
     - A high-passed reference integrates the signal, so the baseline falls by 1.5 percent of the hit amplitude at 100 kHz.
     - The chain stays DC coupled, because ``pref`` comes from the replica and carries no signal.
     - The model's pile-up record (``make model_records``): with a full-scale hit at every arrival of 100 kHz, the hits with no other in the 2 us before them find the baseline within 0.055 percent of full scale, against the 1 percent stretch row. The mean level that a hit finds is the rate times the pulse area (1.38 to 1.95 percent) and is kept as a record
   * - R13
     - medium
     - Switching ``range_hi`` steps ``pfb`` by Ib times 60 k, and a slow ``pref`` turns that into a 0.41 V baseline step at ``shp`` for up to 190 us.
     - The replica switches range with the main stage, and its filter settles in about 60 us.
     - A range-switch run (not built yet)
   * - R14
     - high
     - With one zero the tail stage cannot remove both the ion tail and the preamplifier's 100 ns feedback pole. With poles at 100, 65, 65 and 65 ns a delta charge undershoots by about 21 percent, and the chamber input still undershoots by about 12 percent 300 ns after its peak, so a second hit there reads 12 percent low. The ``tail`` row looks only from 600 ns after the peak.
     - Pair A's emitter network places a zero at the feedback pole, and pair B gets a low-pass pole near 505 ns, so that the difference has zeros at 100 ns and 1 us and B's pole cancels the zero that the two-exponential input carries at 505 ns. The integrators are retuned for 99 ns peaking.
     - ``tail``, and the configuration's own row ``tail_undershoot`` (at most 5 percent of the peak at every corner, both ranges)
   * - R15
     - high
     - ``vce`` at slow_cold with a 3.6 V supply: about 20 us into the power-up pair B's sources, on ``vbp``, had not started, so the weight pair's emitter sat at 0.2 V while ``pout`` lagged ``pref`` by 0.85 V, and the weight pair reached 1.54 V.
     - Pair B's sources are degenerated and hang on pair A's own gate line, spill devices hold the weight bases, two diode-connected npn13G2 clamp the difference of the tail stage's outputs, and pair B's cascodes take a rail from its own emitters. Five attempts are recorded in the design notes. The largest Vce is 1.43 V at slow_cold, 1.31 V at tt and 1.25 V at fast_hot.
     - ``vce`` at every corner, both ranges
   * - R16
     - high
     - At fast_hot three devices of the track-and-hold's boost path saw up to 4.52 V for about 0.25 ns at each track start, while the switch gate undershot to -0.38 V, against 3.3 V of gate rating. No bench looked at gate voltages or at reverse base-emitter voltages (BVEBO at least 1.0 V).
     - The track enable rises once ``hold`` has fallen while ``late`` still grounds the bottom plate, and ``hold`` falls slowly, so that the pull-down's channel charge drains to vss. The gate undershoot is 0.04 V. The track-and-hold's logic and boost path later moved to a rail at 0.93 of vdd and the preamplifier's range inverter to 0.91 of vdd, so the largest gate voltage at a 3.6 V supply is 3.57 V (design notes, Gates at the supply's top). The ``vce`` bench probes every npn13G2's reverse Vbe and every MOS's gate-source and gate-drain voltage.
     - The configuration's own rows ``vbe_reverse`` (at most 1.0 V) and ``gate_voltage`` (at most 3.6 V, the supply's top) at every corner
   * - R17
     - high
     - The ``shp`` baseline spread by 64 mV (one sigma) over 10 mismatch samples at tt and reached 1.008 V at slow_cold and 0.682 V at fast_hot, a quarter of full scale at three sigma, while ``linearity`` and ``hold`` ran without mismatch.
     - The spread was split by device group, and the bias reference, pair B, the weight pair and the tail stage's resistors were made larger or degenerated, which took it to about 35 mV. Both integrators' input pairs then moved onto wells at vdd, whose body effect lifts their sources by 0.2 to 0.5 V, so neither pair enters triode at the top of a full-scale pulse at any corner or with the mismatch of the levels that drive it (design notes, Headroom of the baseline).
     - The configuration's own rows ``linearity_mismatch`` and ``hold_mismatch`` (10 samples, both ranges, every corner) and ``baseline_CORNER_RANGE`` (mean and 3 sigma inside the headroom window of each corner and range)
   * - R18
     - medium
     - Each strobe edge kicks ``shp`` by about 0.1 V, which a sixteen-channel array with a shared strobe would add up in its returns.
     - Measured at tt: 88 mV at hold start and 133 mV at track start, settled within 1 mV after 150 ns. The hold-start kick is signal-independent and drops out with the pedestal. The track-start kick grows with the held sample, so a hit must peak further than 150 ns from the end of a hold (R38). The array must allow for about 0.3 pC a channel at each track start after a sample of the baseline, and more after a larger one. The kick was not cut further, because the charge is the bootstrap's own.
     - ``channel`` (pedestal-subtracted held step), and the design note on strobe kicks
   * - R19
     - medium
     - The settling after a change of ``range_hi`` (R13) had not been measured.
     - A range change at slow_cold with 400 fC pulses at 20, 50 and 200 us: the baseline is within 0.1 percent of full scale by 26 us, and the pulses at 20 and 50 us read within 0.05 percent of full scale of the one at 200 us.
     - ``make long_runs``, results in the long-run records
   * - R20
     - medium
     - The noise shares printed 4.06 million e in quadrature against an ENC of 2298 e, because ngspice's integrated per-device totals are wrong for the kit's OSDI devices.
     - The enc bench writes the spectra of ``noise1``, and ``scripts/noise_shares.py`` integrates each device's spectrum, prints the shares by device and by block, and fails the run when they do not add up in quadrature to ``onoise_total`` within 1 percent.
     - ``enc`` post script at every corner, and ``tests/test_noise_shares.py``
   * - R21
     - medium
     - The model's ``pileup_shift_pct`` was the mean level that a hit finds, 1.40 to 1.99 percent of full scale. For Poisson arrivals that is the rate times the area of one hit's response (Campbell's theorem), about 1.7 percent at 100 kHz for any unipolar chain, so the row measured something other than its name.
     - The figure is the size of the mean level that the hits outside pile-up find (no other hit in the 2 us before them), computed from the model's hit record by ``scripts/pileup.py``. The mean level, the fraction of hits in pile-up and the held spreads are printed beside it and kept in the model page and the datasheet. The record's tails run in 5 ns steps up to 3 us after a hit, because at 20 ns a hit read 0.41 percent of full scale high 1 us after it, and in 20 ns steps beyond.
     - The stretch row ``pileup`` at every corner (0.007 to 0.055 percent of full scale, ``make model_records``, model), and ``tests/test_pileup.py`` with a record of known shift, a train with pile-up and no shift, and garbled records
   * - R22
     - high
     - At fast_hot in the low range the nominal baseline (0.743 V) lay 12 mV under the level where the nonlinearity passed 1 percent of full scale (0.755 V), against about 35 mV of mismatch spread (one sigma), and 3 of 10 samples missed (1.92 percent). The second integrator's input pair left saturation at the top of a low-range pulse, and in one sample a low common level of the tail stage's outputs put the first integrator's pair in triode too.
     - Both integrators' input pairs sit on wells at vdd, so the body effect lifts their sources by 0.2 V at slow_cold and about 0.5 V at fast_hot, where the room was missing. Their degeneration was resized for the gain (23.8 k and 6.13 k) and the first integrator's capacitor trimmed to 0.53 pF for the peaking time at slow_cold. The baseline windows were derived again from the static ramp. Three attempts are recorded in the design notes.
     - The own rows ``linearity_mismatch`` and ``hold_mismatch`` (10 samples, both ranges, every corner) and ``baseline_CORNER_RANGE``
   * - R23
     - medium
     - The largest MOS gate voltage was 3.697 V at slow_cold with a 3.6 V supply, 3 mV under the own row's 3.7 V. About 30 gates a corner passed 3.6 V: the boost path at hold start and in a 10 times full-scale overload, the strobe logic whose gates sit at vdd while edges kick their drains 40 to 90 mV beyond the rails, and the preamplifier's range switches and inverter.
     - The track-and-hold's timing logic and boost path run from a rail at 0.93 of vdd made by an rhigh divider with a MOS capacitor, the ``strobe`` pin reaches the logic through a divider of the same ratio, and the preamplifier's range inverter takes ``range_hi`` and its supply through dividers at 0.91 of vdd. The layout carries the range dividers. The own row is now 3.6 V. The largest gate voltage was 3.572 V (slow_cold) before the trim and is 3.5999 V with it, the replica's MOS capacitor during the supply ramp (design notes, Full supply across the trim switches' gates).
     - The own row ``gate_voltage`` (at most 3.6 V at a 3.6 V supply) at every corner, both ranges
   * - R24
     - medium
     - ``.ci/run`` took 52.4 minutes on 8 cores against the 30-minute aim, most of it in the 80 us of settling after the supply ramp that every transient bench simulated before its signal.
     - ``pulse``, ``linearity``, ``tail``, ``hold`` and ``preamp_step`` start from the operating point, with one strobe to charge the boost capacitor, and a check that voids the run when ``shp`` (or ``pout``) drifts or the switch has lost its boost. ``hold`` and ``linearity`` let their steps grow to 20 ns with a tighter truncation error, and since then to 50 ns, with ``channel`` at 20 ns (design notes, The cost of CI). ``channel``, ``vce`` and ``power`` keep the supply ramp. The design notes give the comparison with fixed steps.
     - ``.ci/run`` on a clean clone: 35.0 minutes (commit c9813d4), of which the mismatch rows of linearity and hold, now at every corner, take a large part, which missed the 30-minute aim then; at commit 69a1209 it took 23.8 minutes and 164.6 CPU-minutes, and at commit ff86b04 19.6 minutes and 143.3 CPU-minutes (R33)
   * - R25
     - high
     - One channel holds 41351 um2 of cap_cmim (62 pF), 15048 um2 of it in the bias block's decoupling, so sixteen channels would hold 661617 um2, 3.8 times the 174800 um2 that the SG13G2 Layout Rules (section 6.11, rule MIM.gR) recommend for a chip.
     - cap_cmim stays on the signal path (feedback, zero and pole, shaping, hold, boost, and the trim's segments), and the bias decoupling and the DC filters are MOS capacitors biased well into inversion at every corner. The channel holds 9494 um2 (preamplifier 3108, tail stage 3644, integrators 634, track-and-hold 2108), so sixteen channels hold 151904 um2.
     - ``tests/test_mim_area.py`` (below 10000 um2 a channel), ``scripts/mim_area.py``
   * - R26
     - medium
     - A sixteen-channel transistor run from the supply ramp costs at least 25 CPU minutes a corner, so it cannot fit a 30-minute CI.
     - Not carried out yet. It goes with the array, whose CI benches will start from its settled operating point and simulate about 12 us, as the channel's benches now do (R24). The array's power-up becomes a make target with recorded results.
     - Not covered yet; the array stays in ``signoff/pending``
   * - R27
     - medium
     - After the pole-zero cancellation the tail stage's amplitude goes as the preamplifier's decay over its own pole, so a trim of the shaping capacitors alone scales the gain by the inverse of the step (1.12 at the fastest code, 0.81 at the slowest), which at slow_cold would take the low range's full scale at ``shp`` to 0.90 V.
     - The trim scales the preamplifier's Rf in the main stage and the replica, both ranges, with the shaping, and Cf is never switched. The gain at tt stays within 1 percent of the unit code's at every code.
     - The own row ``trim_gain`` (0.98 to 1.02 of the unit code's gain) at every corner, and the code table of ``make trim_search``
   * - R28
     - low
     - The second integrator's pole carries the 2 pF hold capacitor, so it cannot be scaled below about 0.88 by its own capacitors, and the slowest crossing would still peak at 107 to 110 ns after the best of four codes.
     - Three pins and eight codes. Pair A's zero and pole and the first integrator's pole take steps of half again the code's own, so the peaking time follows the scale within 1.5 percent at tt although the second integrator's pole hardly moves. The slowest crossing peaks at 107.5 ns at its code.
     - ``trim`` at every corner, ``make trim_search`` and ``make crossings``
   * - R29
     - medium
     - The own row ``preamp_decay`` (80 to 120 ns) is Rf Cf, whose joint spread at the corners (1.47 from the kit's figures, 1.50 to 1.51 with the loop on the schematic) equals or passes its band, so it misses at fast_hot (78.1 ns) whatever the shaper does.
     - None taken into the circuit. The analysis and three attempts are in the design notes (centred Rf, part of Rf as rsil, and a resistor from the high-impedance node to ground). The second and third meet the row on the schematic, but the second needs about 60000 squares of rsil and the third moves the gain and the chamber pulse, so neither is drawn yet. The row stays pending with its figure.
     - ``preamp_decay`` in ``signoff/preamp.toml``, listed in ``signoff/pending``
   * - R30
     - low
     - On a fresh clone with the tools and the kit installed, ``make demo`` stopped because it did not build the extracted preamplifier that the configuration names, and ``make test`` stopped at pytest, because only ``.ci/run`` made the Python environment.
     - The Makefile builds ``build/venv`` from ``requirements.txt`` before every target that runs Python and puts it first on ``PATH``, and ``demo`` extracts the preamplifier first. ``.ci/run`` installs only system packages and calls ``make test``.
     - ``make demo`` on a fresh clone with an empty ``HOME`` (3.8 minutes, 2026-12-24), and ``.ci/run``, which calls ``make test``
   * - R31
     - high
     - Peaking inside the operating range: the pulse bench at ss with wcs passives, 85 C and 3.0 V gave 121.9 ns (high range) and 119.4 ns (low), and with ff devices and wcs passives at 85 C and 3.0 V 120.9 and 119.7 ns, against at most 120 ns, and at slow_cold the row kept 3.9 ns of margin. The joint spread of rppd and cap_cmim (1.52) is wider than the window (1.50).
     - A static trim code of three pins scales every shaping time constant of the signal path by 0.76 + 0.06 times the code: the preamplifier's Rf in both loops and ranges by switched segments, the tail stage's zero and pole, pair B's input filter and the first integrator's pole by switched capacitor segments. Each corner's code is chosen at 27 C and 3.3 V and held at the crossings.
     - ``trim`` at every corner (98.9 to 102.3 ns at codes 4, 2 and 7, commit 7947a56) and ``make crossings`` at each process's code (95.5 to 107.5 ns at every crossing, against up to 122.5 ns at the unit code, commit dc888e2), both with the preamplifier extracted
   * - R32
     - medium
     - Stale records: the committed demo plot was from the first circuit and said schematic, and the pulse shapes, ENC sweep, tail setting, long runs, model records and crossings pages predated the integrators' change.
     - ``make demo`` writes its plot under ``build/`` and ``make demo_plot`` the README's copy, whose title names the commit and which blocks are extracted. The trim search, the crossings and the pulse shapes ran again on the circuits of the trim. The ENC sweep, tail setting, long runs and model records run again once every block is drawn, and each page names the commit it describes.
     - ``make demo_plot`` (commit 1c2964c, the channel bench with steps up to 20 ns), ``make trim_search`` (commit 90f6a6f), ``make pulse_shapes`` (commit 7947a56) and ``make crossings`` (commit dc888e2), all with the preamplifier extracted. The ENC sweep, tail setting, long runs and model records still describe the circuits before the trim and name their commits.
   * - R33
     - medium
     - CI's cost: the same commit took 17.2 minutes (116 CPU-minutes) on a quiet 8-core machine and 35.0 minutes on a loaded one, and a later machine may have 2 cores against CI's two-hour limit.
     - The budget is 30 minutes and 150 CPU-minutes on 8 cores, and ``ci_time`` in ``signoff/pending`` gives both figures of a run that misses it. The channel bench's fixed 2 ns step became steps up to 20 ns, and the hold and linearity benches' 20 ns steps 50 ns; the design notes (The cost of CI) give each bench's share, the three attempts and what was not taken.
     - ``time .ci/run`` on a clean clone: commit 69a1209 took 23.8 minutes and 164.6 CPU-minutes, which missed the CPU budget; commit ff86b04 took 19.6 minutes and 143.3 CPU-minutes, within both. so ``ci_time`` has left ``signoff/pending``; the margin of 6.7 CPU-minutes is smaller than the run-to-run spread of unchanged benches
   * - R34
     - high
     - Order of work: the preamplifier gains trim switches, pins and MOS capacitors in its schematic, so its LVS would fail and the extracted netlist's old ports would stop every deck if its layout were redrawn later; dropping its layout key takes the ENC row off the extraction, and keeping the old netlist leaves Rf untrimmed.
     - The preamplifier's schematic and layout changed together: the layout draws the trim inverters, the folded Rf segments with their switches and the MOS capacitors.
     - ``signoff run signoff/preamp.toml`` (DRC, LVS): zero DRC errors, LVS matched, and only ``preamp_decay`` open (``.ci/run`` on a clean clone, commits 69a1209 and ff86b04). The extracted ``enc`` and ``pulse`` at tt give 2289 e against 2290 e before the trim, and 100.2 and 99.3 ns against 99.1 and 99.8 ns (+1.1 and -0.5 percent, commit dc888e2)
   * - R35
     - medium
     - Trim search in CI: a search over two ranges at three corners needs 30 to 48 pulse runs (21 to 34 CPU-minutes), and rows at the chosen code would each repeat it, because benches share no results.
     - Each corner's code stands in ``records/trim_codes.csv``, written by ``make trim_search`` with its record (page "Trim search"). The ``trim`` command bench reads its corner's code from it and runs the pulse at that code in both ranges and at the unit code in the high range, three runs a corner.
     - ``trim`` at every corner and ``tests/test_trim.py``: codes 4, 2 and 7 at tt, slow_cold and fast_hot, peaking 100.2 / 99.3, 102.3 / 101.3 and 100.2 / 98.9 ns, gain ratios 1.000, 0.999 and 0.993 (commit 7947a56, extracted preamplifier)
   * - R36
     - medium
     - Chosen-code aims: the chosen code returns each corner's shaping to the typical time scale against a chamber tail and a 600 ns window that do not move, so "no worse than at the unit code" fails at a corner that does better than typical untrimmed, and a slower code raises ENC by 1.2 to 4.0 percent.
     - ENC, tail residual and power at each crossing's code are bounded by the worst unit-code value over tt, slow_cold and fast_hot.
     - ``make crossings``, which runs ``enc``, ``tail`` and ``power`` at each crossing's code and at the unit code at the three corners (commit dc888e2): the ENC exceeds its bound of 2513 e at the two crossings with wcs passives at 85 C and 3.0 V (3112 and 2696 e, 0.4 and 3.7 percent above their own unit-code figures), and the tail residual its bound of 0.80 percent at ss, -20 C and 3.6 V (0.82 percent, 1.19 at the unit code). Both stay listed in ``signoff/pending``
   * - R37
     - medium
     - Code table: five codes in 8 percent steps span 1.36, and binary segments with the unit code on the grid cap the top at 1.18.
     - Eight codes, scale 0.76 + 0.06 times the code, unit code 4, equal to the untrimmed channel in every existing bench.
     - Every bench at the unit code; the code table at tt in the page "Trim search": peaking 75.2 to 116.4 ns (high range) over the codes, gain within 1 percent of the unit code's (commit 90f6a6f, extracted preamplifier)
   * - R38
     - medium
     - Before the first strobe after some supply ramps ``shp`` reads too much gain and peaks early, and a hit 150 ns after a full-scale hold reads over 1 percent high.
     - Datasheet only (R7, R18).
     - Not by a bench
