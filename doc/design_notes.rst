Design notes
============

Each note records a design failure met while the channel was built, with its cause and the fix that the circuits now carry. Figures come from schematic transients at the corner named, unless a note says otherwise.

Preamplifier
------------

Load coupled into the bias line
   The load PMOS's gate-drain capacitance put the high-impedance node's signal onto the shared ``vbp`` line, so the node fell to about 30 k above 50 kHz and the decay differed between the ranges (110 and 102 ns). A PMOS cascode on the load fixed it.

Load in triode at fast_hot
   The decay was not a single exponential at fast_hot (100 ns falling to 70 ns). More drop across the cascode bias and a shorter, wider ``pfb`` follower keep the load in saturation.

Replica resistor chain
   Eight rppd units in series in the replica feedback gave a singular matrix and a failed operating point at slow_cold. One long rppd replaced them.

Kicks on the shared bias lines
   ``pfb`` and ``pout`` kicked ``vbn`` and ``vbp``, and RC filters tried on those gates added noise of their own. A resistor sink for the ``pfb`` follower and cascoded follower sources replaced them.

Signal on pref
   A clamp reference tapped from ``pref`` put 0.5 to 4.6 mV of signal on it. The reference is now made from the replica's ``pfb``.

Clamp knee
   The clamp started too early (up to 7 percent compression at fast_hot) or too late (0.44 V) because of NMOS and PMOS threshold differences and a strongly inverted reference diode. A one-finger reference diode in weak inversion, 0.25 V below the replica's ``pfb``, sets the knee.

Replica offset
   The replica carried 0.44 percent more current than an eighth of the input stage, because of the rppd model's width offset, which gave 0.7 mV between ``pout`` and ``pref``. Its degeneration resistor was lengthened to 5.05 um.

Drawn preamplifier
------------------

Folded resistors
   The first layout set each stripe so that LVS, which counts a bend as 2 w + ps, read the schematic's straight length. The extracted netlist gives the PCell's stripe length and bends instead, which the model reads with a bend of about 1.08 w + ps, so the folded resistors simulated short, the replica's 5.05 um degeneration by 18 percent. That put 13.2 mV between ``pout`` and ``pref`` at tt. The schematic now gives every folded resistor the PCell's stripe length and bends, chosen so that the model's length equals the former straight one, and the schematic, LVS and the extracted netlist agree.

Latch-up distance of the wide devices
   The first layout tied each n-well with one ntap1 at the device's left end and put ptap1 cells only at the row ends, so LU.a and LU.b failed on the 95 um load PMOS and on the wide NMOS. Every MOS now has a row of taps below it, and one above it where its fingers are longer than 8 um.
   The 20 um reach that the kit's deck grows around the two rows covers every part of fingers up to 34 um. The deck flags under LU.b only an N+ area that no tie's 20 um reach touches, so it passed three NMOS capacitors (``xc_vcas``, ``xc_gclamp`` and the replica's ``xc_hz``) whose 40 um fingers put their middles beyond the reach. They now have 32, 20 and 20 um fingers, and two capacitors moved down a row to keep the block's width.

Buried layer slivers at the n-well ties
   An ntap1 close to the edge of the drawn n-well left nBuLay slivers under 1 um (NBL.a), where its own nBuLay met the one that the deck derives from the well. The ties now sit 1.3 um inside the well.

Input coupled to pfb
   The first extraction put 25.5 fF between ``in`` and ``pfb``, mostly from their Metal4 tracks running side by side to the lanes, which adds 2.5 percent to Cf. ``in`` now keeps an empty track and lane beside it, which leaves 10.2 fF, and the step at ``pout`` is 0.872 mV/fC at tt against 0.892 mV/fC on the schematic.

Decay constant at the process corners
   The preamplifier's own decay row (80 to 120 ns in both ranges, the peaking row's band) fails at fast_hot with 78.2 ns in the low range and 79.7 ns in the high range on the extracted layout, while slow_cold gives 117.9 and 119.6 ns and tt 97.1 and 98.4 ns (``signoff sim signoff/preamp.toml preamp --corner CORNER -j 2``). The decay is Rf Cf, with Rf of rppd and Cf of cap_cmim, and the corners move both in the same direction. From the kit's figures, rppd is 234 ohm/sq at bcs and 286 at wcs against 260, with tc1 of 170 ppm/K and tc2 of 0.4 ppm/K2, and cap_cmim is 0.9 and 1.1 times typical with a negligible temperature coefficient. At fast_hot (bcs, 85 C) Rf is 0.910 of its typical value and Rf Cf 0.819, and at slow_cold (wcs, -20 C) Rf is 1.092 and Rf Cf 1.201. The joint spread is 1.467 (1.494 from the process alone), so Rf Cf at tt must lie between 80/0.819 = 97.7 ns and 120/1.201 = 99.9 ns, with the ideal centre at 98.8 ns, the geometric mean of the band's ends over the corners' factors.

   The loop and the parasitics take the rest of the band. On the schematic (``signoff sim signoff/preamp.toml preamp --corner CORNER --schematic -j 2``), fast_hot gives 0.811 (high range) and 0.804 (low range) of the tt decay and slow_cold 1.219 and 1.216, so the spread is 1.504 and 1.512 against the band's 1.500. A centred tt decay would have to be at least 80/0.811 = 98.7 ns and at most 120/1.219 = 98.4 ns in the high range, and at least 99.5 ns and at most 98.7 ns in the low range, so no centring of Rf passes both corners. A decay that passes needs an element whose value moves against rppd and cap_cmim at the corners. The tail stage's zero is made of the same rppd and cap_cmim, so it tracks the decay at every corner, which is why ``tail_undershoot`` holds there while the decay itself leaves its band.

   Three attempts were made on the schematic, each at the three corners with the same command (figures as high range and low range):

   .. list-table::
      :header-rows: 1
      :widths: 28 12 12 12 36

      * - Change
        - tt
        - slow_cold
        - fast_hot
        - Result
      * - None (committed circuit, schematic)
        - 96.6, 96.1 ns
        - 117.8, 116.8 ns
        - 78.3, 77.3 ns
        - Missed at fast_hot
      * - 1. Rf of main stage and replica centred in each range, by 2.0 percent (high) and 3.1 percent (low), the geometric centre of the runs above
        - 98.6, 99.2 ns
        - 120.3, 120.6 ns
        - 80.0, 79.9 ns
        - Missed at both corners in the low range and at slow_cold in the high range, as the analysis predicts
      * - 2. 30 percent of every feedback resistor, main stage and replica, from rsil (7 ohm/sq, bcs 6.02 and wcs 7.98, tc1 +3100 ppm/K), whose temperature coefficient turns its corners against rppd's (1.016 at fast_hot, 0.975 at slow_cold)
        - 95.1, 95.6 ns
        - 112.8, 112.8 ns
        - 79.5, 79.4 ns
        - The spread fell to 1.419 and 1.421, but the tt decay fell by 1.5 percent instead of rising by 2.5, so it missed at fast_hot. Re-centred by 3.5 percent more, it gave 98.6 and 99.0 ns at tt, 116.9 and 116.8 ns at slow_cold and 82.5 and 82.4 ns at fast_hot, which meets the row. The replica's 800 k and 533 k would then hold 255 k and 170 k of rsil, about 60000 squares (30 mm of 0.5 um stripe), and the main stage's about 7600 squares, so this attempt was not taken further
      * - 3. Cf scaled by 0.8 and 19.4 k from ``hz`` to the input stage's collector node (12.96 k more in the low range), so that the loop's finite gain adds Cd/A, which grows at hot as the input transistor's gm falls
        - 75.1, 74.7 ns
        - 92.6, 91.7 ns
        - 59.8, 58.9 ns
        - The resistor's current returns through the cascode, so the loop gain did not fall, and only the smaller Cf acted (charge gain 19 percent higher). With 19.4 k from ``hz`` to ground (155 k on the replica's ``hz``) in place of it, the decay was 103.9 and 98.8 ns at tt, 117.8 and 116.7 ns at slow_cold and 94.0 and 83.5 ns at fast_hot, which meets the row with spreads of 1.253 and 1.397. The charge gain at ``pout`` in the high range fell to 0.822 mV/fC at tt (from 0.892) and now spreads only from 0.807 to 0.822 over the corners. The low range gets a smaller share, because its Cf is 2.5 times larger

   The committed circuit stays as it is, and the row stays listed. Attempt 3 with the resistor to ground is the one to take further, but it moves other rows. With it, the whole channel on the schematic gave 4.83 and 1.99 mV/fC and 102.1 and 98.9 ns of peaking at tt (``signoff sim signoff/klostrip.toml pulse --corner tt --schematic --samples 0 -j 2``, against 5.10 and 2.04 mV/fC and 99.0 and 98.0 ns from the same kind of run in the note "Collectors lifted at power-up"). At fast_hot the tail stage's zero, still rppd and cap_cmim, no longer tracks the longer decay, so the chamber pulse's peak fell from 189.9 to 169.7 mV in the high range and from 203.3 to 193.7 mV in the low range, while the undershoot fell from 1.08 and 0.86 to 0.57 and 0.65 percent and the residual stayed at 0.40 and 0.33 percent (``tail`` bench, same command at fast_hot, committed circuit and attempt 3). Cf must therefore be re-centred for the gain, the tail stage's zero may need the same loop share, and the gain, peaking, ENC, linearity, tail and loop rows must be run again at every corner with mismatch, before the layout takes the two resistors (19.4 k on the main stage, 155 k on the replica) and LVS is run. None of that was run.

Area
   The stretch of 40000 um2 is missed. The first layout took 120261 um2 with rows of uneven width, balancing the rows brought it to 93341 um2, the empty track and lane kept beside ``in`` made it 94482 um2, the range inverter's two dividers made it 95027 um2, and the trim network 96997 um2. The rows were then packed at the closest spacing that the kit's deck takes (0.8 um between devices, a 0.8 um track pitch, 1.0 um between a row and its channel and a 1.0 um lane pitch), which gives 258.2 um by 322.7 um, 83310 um2, with zero DRC errors and LVS matched. The extracted ENC and peaking times moved by less than 0.3 percent (2288.9 e, 100.49 and 99.41 ns against 2289 e, 100.2 and 99.3 ns, ``signoff sim signoff/klostrip.toml enc pulse --corner tt --samples 0 -j 2``, extracted preamplifier with the other blocks as schematics). The capacitors' shorter fingers for LU.b, with two capacitors a row lower, then gave 258.2 um by 317.0 um, 81839 um2 (``signoff run signoff/preamp.toml --only drc,lvs,pex``, commit 7605807). The devices' own boxes add up to 34365 um2, and the routing channels and lanes take about 40 percent of the block, so the stretch would need routing over the devices.

Drawn channel
-------------

Peaking time with every block drawn
   With all six blocks extracted the peaking time at tt rose from 100.5 and 99.4 ns to 107.4 and 106.4 ns (high and low range, ``signoff sim signoff/klostrip.toml pulse --corner tt --samples 0``), which would have put slow_cold at its unit code past the 120 ns limit. Extracting one block at a time beside the preamplifier gave +2.8 ns from the tail stage, +1.6 ns from the second integrator, +0.5 ns each from the first integrator and the track-and-hold, and -0.4 ns from the bias block. The model bench's fits at tt in the high range (schematic against extracted) named the poles: the tail stage's output pole went from 4.8 to 7.9 ns, pair B's filter from 503 to 537 ns, the first integrator from 41.0 to 43.4 ns and the second from 37.2 to 40.9 ns. The drawn outputs of the first integrator carry about 77 fF each, pair B's filter nodes about 140 fF each and ``shp`` about 90 fF, where the schematics had 10 fF a net. The shaper's capacitors now pay for the wiring: pair B's base capacitor is 0.89 pF in place of 0.96 pF, the first integrator's base capacitor 77 fF in place of 0.22 pF, and the second integrator's 0.1 pF capacitor on ``shp`` is gone. The tail stage's output pole has no capacitor of its own, so the first integrator takes up its share. The peaking time at tt was then 100.05 and 99.09 ns, and the sign-off's peaking rows held at every corner (86.6 to 115.0 ns). The gain rose by about 8 percent with the shorter integration, to 5.39 mV/fC at tt in the high range, and with ff devices at -20 C and 3.6 V (a crossing, at its code 7) to 6.12 and 2.44 mV/fC, past the gain rows' 6.0 and 2.4 mV/fC. The second integrator's source resistor is now 6.74 k in place of 6.13 k, which brings tt back to 5.05 and 2.02 mV/fC and that crossing to 5.74 and 2.29 mV/fC, with the peaking time at tt 99.97 and 98.98 ns (``signoff sim`` of ``pulse``, extracted).

Operating point of the enc bench with every block drawn
   The enc bench's hints no longer held the sampling switch on at slow_cold once the other blocks were extracted: ngspice's gmin stepping released the hints and settled with 0.87 V of gate drive, the boost capacitor half empty, and the bench would have read the noise with the switch barely on. Other hint values, a raised gmin, more Newton iterations and ngspice's transient operating point each moved the failure to another corner or netlist. The bench now tries the operating point with gmin shrinking by 10, 5, 3, 20, 2, 7 and 15 at a time until the switch has more than 1 V of drive, and voids the run when none does or when its transient starts with the switch off. The noise analysis takes its own operating point with the same settings, so it finds the same state. The first or second factor served at each corner, on the schematic and on the extracted netlists (2271.3, 2175.0 and 2476.2 e at tt, slow_cold and fast_hot before the capacitors were retuned).

Loop bench on the drawn bias block
   With the bias block extracted the loop bench found no operating point at fast_hot in the low range, after dynamic and true gmin stepping, source stepping and the transient operating point had all failed on the bias block's npn13G2. Shrinking gmin by 3 and not by 10 at a time converges at every corner and range (phase margins 74.1 to 83.2 deg). A raised gmin and more Newton iterations did not.

Operating point with ff devices at 85 C and 3.0 V
   At the crossing with ff devices, bcs passives, 85 C and 3.0 V the benches that start from the operating point (``pulse``, ``tail``, ``hold``) found none on the drawn channel, after gmin stepping, source stepping and the transient operating point had failed (``make crossings``). As in the loop bench, gmin now shrinks by 3 at a time in ``benches/steady.inc``, which finds the point there (4.85 mV/fC and 101.8 ns at code 7) and leaves the three corners' pulse figures unchanged within 0.05 percent.

Power-up of the vce bench
   After the gain was recentred, the vce bench's power-up at slow_cold in the high range stalled 11 us into the run on the tail stage's output clamp npn13G2 (timestep too small, clean-clone ``.ci/run`` at commit db6c452), and ``make crossings`` had met the same stall with ff devices at -20 C and 3.6 V in the low range. Allowing 50 Newton iterations a time point alone did not help. With gmin raised tenfold, as in the other benches, and the 50 iterations, all six runs at the three corners and the crossing finish, with 1.404 V, 0.794 V and 3.5999 V as the worst Vce, reverse Vbe and gate voltage, unchanged from the run before the recentring (``signoff sim signoff/klostrip.toml vce --corner tt,slow_cold,fast_hot --samples 0``, every block extracted).

DC sweep of the model bench
   The model bench's DC sweep of the input current stalled at 6 uA in the low range at tt on the extracted bias block's cascode diode. It now allows 200 iterations a step in place of 50.

Builds that ran at once
   The sign-off builds the layout of each planted fault in its own copy of the project, two at a time. The kit's PCell library writes a fixed file name into the temporary folder, so one build deleted the file while the other read it, and that fault's build failed. Every KLayout run of the Makefile now has a temporary folder of its own under ``build/``.

Track-and-hold layout
   The first arrangement of the drawn track-and-hold changed its pedestal by 0.39 percent of full scale from the baseline to full scale at tt, against 0.15 percent on the schematic, because wiring coupled into ``pass_g`` and ``track`` slowed the blocking of the boost path's pass device at hold start. Shorter ``pass_g``, ``track`` and gate runs with vss tracks beside them brought it to 0.175 percent (block bench, extracted). The hold node itself couples only to vss and the follower's source.

Integrator outputs side by side
   The first integrator's outputs first ran on neighbouring tracks with 42 fF between them, which adds to the trimmed capacitor across them. A free track or a supply now lies between them in every channel, which leaves 6 fF.

Tail cancellation and integrators
---------------------------------

Collectors lifted at power-up
   Pair A's fold sources start before the pair conducts, because ``pout`` and ``pref`` come up last, so the whole fold current lifted the outputs and the collectors to 1.8 V with the emitters at ground (1.91 V at tt, 2.11 V at slow_cold, ``vce`` at 3.6 V). Later in the start-up the preamplifier leaves saturation, ``pout`` swings from about 3.2 V down to 1.3 V, and ``pref`` lags it by up to 0.85 V, so one side of pair A turns off. The attempts below were each run with ``signoff sim signoff/klostrip.toml vce --corner slow_cold --at vdd=3.6`` in both ranges on the schematic (2026-12-23), and the figure is the larger range's.

   .. list-table::
      :header-rows: 1
      :widths: 5 60 35

      * - Attempt
        - Change
        - Largest Vce at slow_cold
      * - 1
        - Two PMOS on the cascode gate rail spill the fold current once a cascode leaves saturation, and two PMOS hold each output within one Vsg of the opposite weight base.
        - 1.54 V on the weight pair about 20 us into the power-up, while pair B's sources on ``vbp`` were still too weak to fold any current into the weight diodes, so the weight pair's emitter sat at 0.2 V (tt 1.37 V, fast_hot 1.22 V)
      * - 2
        - Pair B's sources are degenerated and share pair A's gate line ``vga``, so the weight diodes get their current as soon as pair A's sources conduct.
        - 1.71 V on pair B at 13 us, because its whole source current now lifted the weight diodes and its collectors while its bases were still at 0.2 V
      * - 3
        - Two PMOS spill pair B's fold current from the weight bases while the cascode rail is low.
        - 1.54 V on the weight pair at 20.6 us (own transient, high range). Pair B's early Vce fell to about 1.15 V, but the hold devices still let an output rise to one Vsg and one Vbe above the weight pair's emitter.
      * - 4
        - Two diode-connected npn13G2 in anti-parallel between the outputs limit their difference to about one Vbe. Pulses and a tenfold overload keep it under about 0.35 V.
        - 1.51 V on pair B at 21.5 us, whose cascode gate followed pair A's emitters while its own emitters followed the filtered inputs
      * - 5
        - Pair B's cascodes and spill devices take their gate from a rail of pair B's own emitters (600 k each side).
        - 1.41 V on the weight pair at 20.6 us, met (tt 1.31 V, fast_hot 1.24 V)

   Attempt 5 left the typical figures in place (``signoff sim`` at tt, ``--samples 0``, schematic): gain 5.10 and 2.04 mV/fC, peaking 99.0 and 98.0 ns, ENC 2293 e against 2298 e. The tail residual fell from 0.32 and 0.42 percent to 0.10 and 0.06 percent at tt and from 0.98 and 1.14 to 0.60 and 0.76 percent at slow_cold (high and low range), and the undershoot rose from 0.25 to 0.41 percent at slow_cold.

Cascode cut off in overload
   At slow_cold with twice full scale a fold current of 20 uA was below the clamped overload current, so a cascode cut off and a pair reached 1.53 V. The fold current is 30 uA and the output level was re-centred.

Weight pair near the Vce limit
   At ten times full scale the tail stage's output swing took the weight pair to 1.486 V. The load was cut to 17.3 k and the gain was moved into the first integrator.

Noise of the tail stage
   The stage first gave 984 e. Resistor-degenerated sources for pair A from a local replica and a lower filter resistance for pair B brought it to about 900 e with the integrators.

Gain spread of the second integrator
   The PMOS 1/gm spread the second integrator's gain by 8 percent over the corners. Wider input pairs brought it to 6 percent, and raising the first integrator's output level to 1.2 V kept the wider pair out of triode in the low range (0.59 percent nonlinearity before).

Mismatch of one large npn13G2
   An npn13G2 of Nx 4 showed 2.7 mV of Vbe mismatch against 1.1 mV for four repeated Nx 1 instances. The pairs and weight diodes are repeated instances.

Operating point of the subtraction
   The operating point of the chain converged to a state with pair B off unless it was given hints. The enc bench gives node hints for its operating point.

Second integrator against the real hold capacitor
   The second integrator was first sized for 0.5 pF at ``shp``, but the track-and-hold's 2 pF hold capacitor sits on ``shp`` in track. In the whole channel at tt the gain was 3.4 mV/fC and the peaking 126 ns. The load resistor is now 16.8 k with 47.5 uA for the 0.8 V baseline, the input pair carries 80 uA a side with 8.4 k of degeneration, and only 0.29 pF is added at ``shp``. The gain is then 5.1 and 2.04 mV/fC with 98 ns peaking (``signoff sim`` of ``pulse`` at tt, schematic).

Peaking time at slow and hot
   At ss with wcs passives, 85 C and 3.0 V the high range peaks at 122.1 ns, and with ff devices and wcs passives at 85 C at 120.6 ns, against 120 ns (``make crossings``, extracted preamplifier). The joint spread of rppd and cap_cmim over the crossings (1.52) is wider than the window (1.50), and the fast end is at 80.5 ns, so no centring closes it. It stays listed until a time-constant trim is added (``doc/crossings.rst``).

Baseline spread from mismatch
   The ``shp`` baseline spread by 64 mV (one sigma) over the ten mismatch samples of ``pulse`` at tt. Every stage is resistor-loaded, so current-source and Vbe mismatch reach ``shp`` as offset, with a DC gain of about 4.3 from the tail stage's outputs and 2.7 from the first integrator's. The spread was split by stage with the circuits' devices in groups: the kit's mismatch was kept in one group and switched off (``mm_ok=0``) everywhere else, with the seeds 1 to 10 at tt, in plain ngspice decks of the schematic that read ``shp`` 80 us after the supply ramp.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 30

      * - Group
        - Before
        - After
        - Change
      * - Bias reference (``xm_ref``, ``xm_pn``, ``xm_pref``)
        - 18 mV
        - 9 mV
        - Four times the area at the same W/L. The baseline is the ``vbp`` current times 16.8 k, so every error of that line reaches ``shp``.
      * - Preamplifier (replica against main stage, 3.9 mV at ``pout`` less ``pref``)
        - 18 mV
        - 18 mV
        - none
      * - Weight pair, weight diodes and weight setting
        - 23 mV
        - 22 mV
        - Eight devices a side in place of four
      * - Pair A, its emitter resistors and cascodes
        - 20 mV
        - 21 mV
        - Emitter resistors of four times the area
      * - Pair B and its sources
        - 16 mV
        - 9 mV
        - Four devices a side, degenerated sources (part of the power-up fix), resistors of four times the area. Only 6 uA of pair B's 26 uA reaches the weight diodes, so a small error of its sources or collectors is a large one of the weight.
      * - Pair A's fold sources
        - 9 mV
        - 8 mV
        - Degeneration resistors of four times the area
      * - First integrator
        - 12 mV
        - 11 mV
        - Sources of four times the area, then reverted (see below)
      * - Second integrator (sources, mirror, baseline source) and the tail stage's loads
        - about 7 mV
        - about 7 mV
        - none
      * - Whole channel
        - 64 mV
        - 37 mV
        -

   Ten samples give each figure to about 25 percent, so the small changes in the table are within that. The longer PMOS reference of the bias block conducts about 5 percent less than the 2 um units at the same Vsg, which raised the baseline by 39 mV at tt, so it was made 5 percent wider (8.4 um), which restored 0.806 V. The first integrator's sources at w=32u l=4u raised the nonlinearity of the locked ``linearity`` row at fast_hot in the low range from 0.62 to 0.85 percent of full scale (``signoff sim ... linearity --corner fast_hot --samples 0 --at range_hi=0``, schematic, with and without that change), so they are back at w=16u l=2u. The cause was not traced, and their share of the spread had not changed within the accuracy of ten samples. The weight pair and pair A are the largest parts left. Their npn13G2 Vbe mismatch (10 percent of current for each device, independent of Nx) is only halved by four times the devices, so more of them on ``pout`` and ``pref`` would mostly add capacitance to the preamplifier's outputs.

Time-constant trim
------------------

Straight Rf segments
   The first trimmed preamplifier split each Rf into a base and three straight rppd segments (no bends) with the right DC resistance (100.0 k and 799.9 k), yet the preamp bench at tt on the schematic gave a decay of 95.26 ns (high range) and 95.06 ns (low range) and 0.9008 mV/fC against 96.59, 96.06 ns and 0.8914 mV/fC before the trim. The runs did not separate the straight segments' model from the switches' capacitance as the cause. The segments are now folded as the kit's PCell draws them, ordered from the smallest at ``pfb``, and the bases recentred, which gave 96.54 and 96.02 ns and 0.8953 mV/fC (``signoff sim signoff/preamp.toml preamp --corner tt --schematic``).

Full supply across the trim switches' gates
   Static CMOS inverters from ``vdd`` put 3.601 V across their own gates at 3.6 V, and the switches of pair A's zero and of the first integrator, whose gates took the pins directly, reached 3.6001 and 3.6002 V: their sources sit at ground until the bias arrives and dip 0.08 mV (pair A's emitters) and 0.2 mV (the first integrator's outputs, 0.2 us after the supply ramp) below it. The own row allows 3.6 V. The preamplifier's trim inverters now run from the range inverter's supply at 0.9 of ``vdd`` with the pins divided alike, and the switches of pair A's zero and of the first integrator take their pins through dividers to 0.9 of the pin. Pair B's switches sit near ``pout`` and keep the pins (3.13 V at most). The largest gate voltage is then 3.5999 V at slow_cold, the replica's high-impedance node against its MOS capacitor during the supply ramp (``signoff sim signoff/klostrip.toml vce --corner slow_cold``, extracted preamplifier, commit 90f6a6f). Each divider is 555 k, so a trim pin sees about 185 k to ground in one channel.

MOS capacitors at power-up
   A MOS capacitor holds only its depletion capacitance until its gate passes threshold, so the rails that were held by MIM capacitors rose earlier in the supply ramp. With the preamplifier's cascode capacitor a MOS capacitor, the tail stage's pair A saw 1.511 V of Vce at slow_cold during the start-up, and a 440 k filter with a 0.8 pF MOS capacitor on the replica's cascode gate brought it to 1.423 V (schematic, without the bias block's MOS capacitors). With the bias block's three MOS capacitors as well, it rose again to 1.514 V (``vce --corner slow_cold``, extracted preamplifier, high range). Putting back the MIM capacitor on ``vbn`` alone gave 1.506 V, on ``vbp`` 1.528 V and on ``vcas`` 1.443 V, so the cascode rail's early rise sets it. The rail's MOS capacitor is now three times larger (7 pF), which gives 1.404 V (high range) and 1.395 V (low range). Its charge from the rail's 10 uA takes about 1.4 us, far inside the 80 us of settling. The kit's latch-up rule LU.a also stopped PMOS capacitor fingers of 40 um, so they are 34 um.

Channel noise of the vbp line's MOS capacitor
   With the bias block's decoupling as MOS capacitors, the ENC at tt rose from 2290 to 2334 e (extracted preamplifier), and the noise shares put 469 e on the 10 pF PMOS capacitor of ``vbp`` (w 100 um, l 25 um), the bias block's share rising from 246 to 525 e. A MOS capacitor's channel is a resistance in series with its gate capacitance, and its thermal noise lands on ``vbp``, which sets the input stage's 800 um load. Its series resistance goes as the square of the length at the same area, so the capacitor is now 500 um by 5 um in 15 fingers, which gave 2289 e at tt (bias block 262 e), 2305 e at slow_cold and 2513 e at fast_hot (``signoff sim signoff/klostrip.toml enc --corner C``, extracted preamplifier, commit dc888e2). The trim search, the trim bench runs, the pulse shapes and the demo plot ran before this change; the pulse at tt moved by 0.01 ns with it.

Pair A's zero and the second integrator
   The second integrator's pole includes the 2 pF hold capacitor, so it scales little with the code. Pair A's zero and pole and the first integrator's pole therefore take steps of half again the code's own (0.64 + 0.09 times the code of 3.1 pF for pair A, 0.37 to 1.48 of the unit for the first integrator), which keeps the peaking time at every code within 1.5 percent of the scale times the unit code's and the gain within 1.3 percent at tt on the schematic (``pulse --corner tt --schematic --at trim_code=N``, before the dividers of the switches' gates). The zero then misses the preamplifier's decay by -16 percent at code 0 and +8 percent at code 7, and the tail residual at tt reaches 0.83 percent of the peak at code 0 and 0.51 percent at code 7 (``tail --corner tt --schematic --at trim_code=0`` and ``7``), far below the 5 percent row.

Operating point at fast_hot in the low range
   Running the preamplifier's trim inverters from the switch supply broke the operating point of ``preamp_step`` at fast_hot in the low range, and some values of the replica's new cascode filter broke the loop bench's. Extra node sets, other gmin values and ngspice's transient operating point did not help. Only the committed filter (440 k rppd, folded in 20 bends) converged in every run of the sign-off benches. The loop bench still finds no operating point in the low range at two crossings, ff with bcs passives at -20 C and 3.6 V (code 7) and ff devices with wcs passives at 85 C and 3.0 V (code 2). With gmin raised from 1e-11 to 1e-10 the first converged (78.2 degrees) but fast_hot in the low range, a sign-off corner, failed, so the bench keeps 1e-11 and those crossings give no low-range figure (``make crossings``, commit 7947a56). The point stays open.

Track-and-hold
--------------

Follower source out of saturation at slow_cold
   A follower current source of w=40u l=2u on ``vbp`` left saturation once the hold node passed about 1.2 V at slow_cold, and the follower's gain fell to 0.82 at full scale. The source is now a 9 to 1 mirror from a wide local PMOS diode fed from ``vbn``, which needs little Vsd, so full scale (1.6 V on the hold node) leaves 0.44 V across it at 3.0 V.

Boost bottom plate driven below ground
   With a 0.5 pF boost capacitor the pass PMOS drained the top plate while the switch gate was being pulled down, and the bottom plate went to -0.58 V in hold. A PMOS now ties the pass device's gate to the top plate once the switch gate falls, the track enable is taken from the ``strobe`` pin itself so that the pass device is blocked before the gate is pulled down, and the boost capacitor is 1 pF.

Error doubled without the fast pull-up
   Removing the pass device's fast pull-up for the previous fix raised the worst hold error from 0.15 to 0.29 percent of full scale, because the pass device stayed on while the gate fell. The pull-up was restored, with its n-well on the top plate, beside the new PMOS (0.08 percent).

Boost leak over a long track
   At fast_hot the boost node sagged 139 mV in 1 ms, mostly through subthreshold current in the gate pull-down. The pull-down (w=12u l=1u, under a cascode) and the top-plate PMOS (l=1u) were lengthened, which cut the sag to 43 mV in 1 ms.

Bottom-plate variants that kicked the shaper
   Grounding the boost bottom plate at once in hold (0.40 percent) and a pre-charge NMOS on the track signal (0.36 percent) both put a signal-dependent kick on ``shp`` just before the sample. Both were reverted.

Operating point with the boost capacitor empty
   ngspice's operating point of the whole channel puts the sampling switch's gate at 0.06 V, a state that the supply ramp never reaches, so ``shp`` lost its 2 pF load and read 5.7 mV/fC against 3.4 mV/fC from a power-up. Every transient bench now starts from a supply ramp, and the enc bench gives node hints that start the switch on.

Boost path overstressed at track start
   At fast_hot with a 3.6 V supply three devices of the boost path saw up to 4.52 V between gate and drain or source for about 0.25 ns at each track start (``xm_top`` and ``xm_pgt`` 4.52 V, ``xm_pgn`` 4.19 V, ``xm_pgp`` 4.16 V, ``xm_pass`` 4.07 V, ``xm_gcas`` 3.98 V). Two events added up. The falling ``hold`` edge turned ``xm_goff`` off fast, and its channel charge kicked the floating gate node to -0.38 V before ``xm_pass`` drove it. Then ``track`` rose only after ``late`` had released the bottom plate, so ``pass_g`` discharged 3.6 V into the floating pair and lifted the top plate to 4.19 V while ``xm_top`` still had the gate at -0.38 V. The track enable now rises once ``hold`` has fallen, while ``late`` still grounds the bottom plate through a 6 um ``xm_bot``, and ``hold`` falls slowly (``xm_s2n`` 0.5/1 um), so that ``xm_goff``'s channel charge drains to vss while it still conducts. The gate's undershoot is now 0.04 V and the largest gate voltage of any MOS is 3.693 V at slow_cold, 3.685 V at tt and 3.679 V at fast_hot (``signoff sim signoff/klostrip.toml vce --corner CORNER --at vdd=3.6 -j 2``, schematic, both ranges).

   The attempts before it, each with the largest gate voltage of the boost path at fast_hot unless named otherwise:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Largest gate voltage
        - Why it was left
      * - ``late`` falling slowly (``xm_l3n`` 3 um long) and a dummy on ``gate_x`` driven by ``late_b``
        - 3.82 V, and 4.07 V on ``late``'s inverter
        - ``late`` was then kicked to -0.57 V at hold start through ``xm_bot``
      * - Track enable from ``hold`` in place of ``late``
        - 4.04 V
        - The gate still undershot to -0.31 V
      * - Also the bottom plate on ``delay_b`` (6 um) and a dummy on ``gate_x`` driven by ``track``
        - 3.79 V
        - ``track`` overshot to 3.8 V through the dummy
      * - Also ``hold`` falling slowly, without the dummy
        - 3.69 V, and 3.71 V at slow_cold on ``xm_t1n``
        - ``xm_in`` and ``xm_bot`` conducted together from ``shp`` to vss, so the track-start kick on ``shp`` grew from 148 to 281 mV at tt
      * - Also a track enable of 8 um
        - 3.75 V at slow_cold on ``xm_pass``
        - Reverted
      * - Bottom plate on ``late`` or ``delay_b`` at 2 um
        - 3.83 and 3.85 V
        - The bottom plate dipped to -0.25 V while the gate charged
      * - Bottom plate on ``late`` at 6 um
        - 3.69 V, and 3.71 V at slow_cold on ``late``'s inverter
        - ``xm_bot``'s gate-drain capacitance kicked ``late`` at hold start, so ``xm_l3n`` was widened to 2 um, which is the fix above

   With the fix the held step is 0.094 percent of full scale at tt, 0.082 at slow_cold and 0.068 at fast_hot (``signoff sim signoff/klostrip.toml hold --corner CORNER -j 2``, schematic, worst of both ranges), against 0.085 at tt and 0.160 at slow_cold before. The largest reverse base-emitter voltage of any npn13G2 is 0.117 V (fast_hot, high range), far from the 1.0 V of the process specification.

Gates at the supply's top
   With the fix above every gate of the track-and-hold's logic and boost path still swung from rail to rail, so each sat at exactly 3.6 V in one state, and every edge kick beyond a rail added to it. At hold start the ``hold`` node was kicked to -0.07 V by the falling ``strobe_b`` before it rose, the boost capacitor's top plate was lifted up to 0.1 V above vdd through ``xm_bot``'s gate-drain capacitance while ``xm_top``'s gate was already at ground, and at ten times full scale the top plate reached 5.6 V with ``pass_g`` at 1.9 V. In the preamplifier, the range switch ``xm_hz_switch`` (gate at vdd in the low range) saw its drain kicked to -64 mV by the overload through ``xc_hz_low``, and the range inverter, whose gate is the ``range_hi`` pin, saw its drain kicked by 4 mV. Edge kicks cannot be removed, so the fix gives every gate a margin below the supply instead:

   * The track-and-hold's timing logic, the boost capacitor's charging device ``xm_top``, ``xm_pgp`` and the gate cascode ``xm_gcas`` run from ``vdd_logic``, 0.93 of vdd (3.35 V at a 3.6 V supply). It is taken from vdd by an rhigh divider (41 k and 545 k, 6 uA at 3.6 V) with a 10 pF MOS capacitor that carries the boost recharge, and one material keeps the ratio at every corner. The boost capacitor is then charged to 0.93 of vdd, and the switch keeps its constant gate drive at that level.
   * The ``strobe`` pin reaches the logic through an rhigh divider of the same ratio, so no gate sees the pin's full level. The pin now has about 590 k to ground.
   * The preamplifier's range inverter takes ``range_hi`` through an rhigh divider (55 k and 500 k) and runs from a divided supply of the same ratio, so ``range_lo`` swings from 0 to 0.91 of vdd. The layout carries the four resistors, and ``signoff run signoff/preamp.toml --only drc,lvs -j 2`` passes. The range pin now has about 555 k to ground.

   The table gives the largest gate voltage at a 3.6 V supply (``signoff sim signoff/klostrip.toml vce --corner CORNER --at vdd=3.6 --samples 0 -j 2``, extracted preamplifier, the other blocks as schematics). The devices were found by running the same decks again with every MOS terminal written out and taking each device's largest gate-source and gate-drain voltage in the power-up and in each of the three pulses.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before, high and low range
        - Track-and-hold fixed
        - Both fixed, high and low range
      * - slow_cold
        - 3.697 and 3.692 V (``xm_pass`` at ten times full scale, ``xm_top`` and ``xm_pgt`` at hold start)
        - 3.604 and 3.661 V (range inverter, ``xm_hz_switch`` at ten times full scale)
        - 3.572 and 3.570 V
      * - tt
        - 3.686 and 3.684 V (``xm_top`` and ``xm_pgt`` at hold start)
        - not run
        - 3.566 and 3.564 V
      * - fast_hot
        - 3.677 and 3.678 V (``xm_top`` and ``xm_pgt`` at hold start)
        - not run
        - 3.552 and 3.550 V

   Before the fix about 30 devices at each corner passed 3.6 V, most by a few mV to 70 mV at the strobe edges, and the power-up alone took the range inverter and the strobe logic 0.1 to 2 mV above it. After the fix the largest figure is set at power-up by ``xm_base`` of the second integrator (3.572 V at slow_cold, its gate near vdd while its drain is still at ground), and in the overload by the preamplifier's ``xm_follower`` (3.569 V, ``hz`` down to 31 mV with the drain at vdd). Both are gates within the supply by about 30 mV. The track-and-hold's largest is 3.47 V (``xm_pass`` at ten times full scale). ``vce`` (1.424, 1.303 and 1.204 V at slow_cold, tt and fast_hot) and ``vbe_reverse`` (0.798, 0.736 and 0.660 V) did not change.

   The held step is 0.059 and 0.076 percent of full scale at slow_cold, 0.067 and 0.064 at tt and 0.086 and 0.057 at fast_hot (high and low range, ``signoff sim signoff/klostrip.toml hold --corner CORNER --samples 0 -j 2``, extracted preamplifier), against 0.049 to 0.097 before. A run of the track-and-hold change alone at tt, with the former preamplifier, gave 0.078 and 0.119. The range divider changes only the drive of the range switches, so a shift of a few hundredths of a percent lies within what such small changes move, and the row keeps its margin.

   The channel bench holds 377.8 mV at tt (``signoff sim signoff/klostrip.toml channel --corner tt --samples 0 -j 2``), and its early strobe still finds the switch conducting from power-up. The two dividers add about 40 uW, and the power at tt is 7.14 mW in the high range and 7.07 mW in the low range (``power`` bench, same command). With the range switches driven to 0.91 of vdd, the ``loop`` bench gives 82.3 and 75.7 deg of phase margin at slow_cold (high and low range, same command), within the spread of the other corners.

Strobe kicks on the shaper
   Each strobe edge kicks ``shp`` through the sampling switch and the boost path. In the ``channel`` bench at tt (``signoff sim signoff/klostrip.toml channel --corner tt -j 2``, schematic, measured on its ``shp`` record against the mean of the 60 ns before each edge) the rising edge (hold start) pulls ``shp`` down by 88 mV for about 30 ns, and the falling edge (track start) by 133 mV, back within 1 mV of the baseline after about 150 ns. Before the fix above the two kicks were 95 and 148 mV. The part of the hold-start kick that comes before the switch has opened is sampled, but it does not depend on the signal, so it is part of the pedestal and drops out of the held step (the ``hold`` row's figures above include it). The track-start kick comes while the switch reconnects the hold capacitor, which still carries the held sample, so it grows with the held sample; the 133 mV above are the kick after a sample of the baseline. A hit whose peak comes 150 ns after the end of the hold of a full-scale sample still reads more than 1 percent of full scale high, so keep a hit's peak further from the end of a hold. At tt two channels started from the operating point like ``hold``, one holding a full-scale sample for 10 us at its peak and one not, took the same full-scale hit peaking 151 ns after the end of that hold. The held channel read 1.79 percent of full scale high at ``shp`` and 1.71 percent in its held sample in the high range, and 1.87 and 1.74 percent in the low range. In the high range its ``shp`` stood 514 mV above the other channel's 10 ns after the edge, 14 mV at 150 ns and less than 1 mV from 200 ns on. (A scratch deck of the two channels, not kept, run by ``signoff sim`` at tt in both ranges with every block extracted, commit d8e34bf, 2026-12-25; the other corners were not run.) In a sixteen-channel array with a shared strobe, every channel is kicked at the same instant, so sixteen times the charge flows through the ground and supply returns at each edge (about 0.3 pC a channel at track start after a sample of the baseline, 133 mV on about 2.3 pF at ``shp``, and more after a larger sample), and the multiplexer and any shared reference must be quiet again before the next conversion. The kick was not mended further, because the charge that lifts the bottom plate to ``shp`` at track start is the bootstrap's own and a cut would need a second boost path.

Bench checks
------------

Run time of the extracted preamplifier
   Magic extracts every finger of a multi-finger PCell as a device of its own, so the extracted preamplifier held 147 MOS in place of the schematic's 25, and a ``pulse`` run at tt took 146 s of CPU against 78 s on the schematic (``signoff sim signoff/klostrip.toml pulse --corner tt --samples 0 --at range_hi=1 -j 1``). A whole sign-off would then have run for more than 90 minutes on 8 cores. ``make extract`` now joins the fingers of each MOS into one device with ``ng`` fingers and the summed junction areas of each net (``scripts/merge_fingers.py``), and the channel's configurations simulate that netlist (``extracted`` key). The same run then took 89 s and gave 5.041 mV/fC against 5.042 mV/fC with the fingers apart. The preamplifier's own configuration still simulates Magic's netlist as it is.

Benches that waited for the power-up
   Every transient bench simulated the supply ramp and 80 us of settling before its signal, which took most of the 52.4 minutes of a ``.ci/run`` on 8 cores. Only ``channel``, ``vce`` and ``power`` are about the power-up, so ``pulse``, ``linearity``, ``tail``, ``hold`` and the preamplifier's ``preamp_step`` now start from the operating point with steady supplies (``benches/steady.inc``).

   The operating point failed at fast_hot in the low range, first at the nominal point and, with gmin raised to 1e-11 as in the loop bench, still in 3 of 10 mismatch samples, where the npn13G2's self-heating nodes went to NaN. Source stepping, more gmin steps, hints on the bias lines and the preamplifier, and ngspice's transient operating point with a supply ramp (which left ``shp`` drifting by 110 mV) did not help. In the high range the operating point converged in every sample, so the range pin now starts high and switches to the low range within 100 ns, and the low range's signal comes 35 us later, after the replica filter has settled (5 us in the high range). A range change is a normal operation of the channel, and the datasheet's wait after one is 30 us.

   The operating point also finds the boost capacitor at its DC level, which leaves the sampling switch 2.29 V of gate drive at tt in place of 2.86 V, so each bench gives one strobe first, as the first strobe after power-up does. ``benches/steady_check.inc`` then voids the run when ``shp`` moves by more than 0.5 mV over the 2.5 us before the signal, or when the switch has less than 0.75 of vdd as gate drive (0.84 to 0.88 with its boost, 0.69 without). The window starts after the first strobe, because the operating point leaves the boost path's floating nodes and the track-and-hold's divided logic rail at DC levels: at slow_cold in the low range they put ``shp`` 14.7 mV above its settled level until the first strobe, and that strobe's pedestal 21 mV off the next one. A power-up can leave the boost path in such a state until the first strobe. With ``strobe`` low from power-up nothing holds the boost capacitor's bottom plate, so ``xm_pgt`` can keep ``pass_g`` at the top plate and ``xm_pass`` off. After a 100 us supply ramp at tt in the high range the switch then had 0.51 V of gate drive over ``shp``, the bottom plate sat at 2.56 V and the hold capacitor 32 mV off ``shp``, and a 75 fC hit 40 us after the ramp read 6.47 mV/fC and peaked at 66 ns. After one strobe the drive was 2.74 V and the same hit read 5.05 mV/fC and peaked at 100.2 ns. (A scratch deck, not kept, of the channel powered as in ``channel`` but over 100 us, run by ``signoff sim`` at tt with every block extracted, commit d8e34bf, 2026-12-25; other ramps and corners were not run.) The circuit was not changed, because the first strobe restores the boost and the boost then holds; the datasheet has the user give one strobe after power-up and discard it. ``preamp_step`` needs the loop bench's hints too, and its drift bound is 0.1 mV at ``pout``.

   The benches let their steps grow to 20 ns with ``trtol=0.3`` while the low range settles or the channel holds. At tt in the high range the hold bench gave 0.0849 percent of full scale with fixed 0.5 ns steps, 0.0858 with fixed 2 ns and 0.0836 with the grown steps, in a third of the time of fixed 2 ns steps, and the linearity bench gave 0.574 and 0.580 percent of full scale at fast_hot in the low range with fixed and grown steps. The grown steps moved the peak time taken at the largest sample by up to 1.7 ns, so ``pulse`` and the first pass of ``hold`` take it where the slope of ``shp`` crosses zero, interpolated between the steps. In the low range that gave 99.13, 114.91 and 85.70 ns at tt, slow_cold and fast_hot with the grown steps against 98.91, 114.58 and 85.54 ns with fixed 2 ns steps, and the gain agreed within 0.1 percent. The largest sample of the fixed 2 ns steps had read 97.96, 114.55 and 86.45 ns. (``signoff sim`` of copies of the benches, extracted preamplifier with the other blocks as schematics, 2026-12-24.) ``hold`` and ``linearity`` have since let the step grow to 50 ns, and ``channel`` to 20 ns (The cost of CI).

   The hold bench's first strobe now comes before its first pass, so that its pedestal is still the first after the operating point (3.6 mV from the pedestal at tt, R11). At slow_cold in the low range, before the integrators' wells were moved, the hold error rose from 0.097 to 0.155 percent of full scale against the power-up bench, and it stayed at 0.158 with fixed 2 ns steps and with the old 16 us from the first pass to the pedestal. After the ramp the two pedestals 12 us apart differed by 0.355 mV, against 0.006 mV from the operating point, so the old figure carried the baseline's settling.

Singular operating points at fast_hot
   With gmin stepped down by 3 and the configuration's shunt of 1 pS at every node, the operating point of the pulse deck at fast_hot failed for 6 of 40 mismatch seeds (10, 11, 23, 28, 33 and 40). Each time ngspice reported NaN in its temperature limiting function and the matrix went singular at an internal base or emitter of a tail-stage bipolar, in dynamic gmin stepping, in true gmin stepping and in source stepping, and the transient operating point stopped with a time step too small. Stepping gmin by 2 or by 10 failed for two other seeds each, stepping by 5 failed for one of the ten that failed somewhere, and more iterations a gmin step, spice3 source stepping and hints on the nets between the blocks did not help. A shunt of 10 pS at every node (``rshunt=1e11`` in ``benches/steady.inc``) gave the operating point for all 40 seeds at fast_hot, 30 at slow_cold, 20 at tt, 16 with ff devices, wcs passives, 85 C and 3.0 V, and the 33 decks of the high range of a sign-off run. (Copies of the sign-off's pulse decks cut to the operating point, with the seed set in the deck, one ngspice thread each, every block extracted, commit 20b5258, 2026-12-26; not kept.) Sample 10 passed before the preamplifier's capacitors were redrawn (commit 7605807) and failed at fast_hot in both ranges of every bench after it, so the failures move between samples when the extracted netlists change. The shunt also drains the hold capacitor and the boost path. At tt the hold row's figure rose from 0.0830 and 0.0788 to 0.1015 and 0.0988 percent of full scale (high and low range), while the gain moved from 5.0497 to 5.0503 mV/fC and the peaking time from 99.968 to 99.962 ns (``signoff sim signoff/klostrip.toml hold pulse --corner tt --samples 0``, every block extracted).

   The preamplifier's own bench, which simulates Magic's netlist without mismatch and keeps the 1 pS shunt, finds no operating point at fast_hot in the low range on the redrawn layout, in the same way, where it gave 78.1 ns before. A copy with the 10 pS shunt gave 78.125 ns there, and at tt 98.738 and 97.295 ns against 98.688 and 97.236 ns (``signoff sim signoff/preamp.toml preamp --corner CORNER``, commit 41ca38f). The bench keeps the 1 pS shunt until a clean-clone run of the change has been made, and ``signoff/pending`` records the missing figure.

The cost of CI
   ``.ci/run`` on a clean clone of commit 69a1209 took 23.8 minutes and 164.6 CPU-minutes on 8 cores, against the budget of 150 CPU-minutes that keeps it within two hours on a 2-core machine. The run folders' file times of that clone give each bench's share of the spec check, about 156 CPU-minutes: ``hold`` 60 (66 runs), ``model`` 31 (9 runs, of which the Icarus pile-up record takes 5 to 6 minutes at each of the three corners), ``linearity`` 19, ``tail`` 12, ``pulse`` 12, ``channel`` 8 (3 runs, and the two planted faults rerun it at tt), ``vce`` 7, ``loop`` 5 and the rest 3. Three attempts, each timed with ``signoff sim signoff/klostrip.toml BENCH --corner C --samples 0 -j 1`` on one otherwise idle core (extracted preamplifier, other blocks schematic, 2026-12-24):

   1. ``channel`` simulated its 102 us at a fixed 2 ns step, because a ``.tran`` without a largest step takes its print step. With ``trtol=0.3`` and steps up to 20 ns, as the other transient benches have, the run at tt took 33.6 s against 136.1 s, and the held step moved from 385.17 to 385.54 mV and the peak from 385.32 to 385.68 mV. The two faults' held steps (1114 and 286 mV) lie far outside the row's 300 to 450 mV.
   2. ``hold`` and ``linearity`` now let the step grow to 50 ns in place of 20 ns. ``hold`` at tt took 42.6 and 45.1 s (high and low range) against 44.0 and 54.2 s, and its figure moved from 0.04649 to 0.04652 % FS and from 0.04646 to 0.04635 % FS; at slow_cold in the low range from 0.11263 to 0.11289 % FS. ``linearity`` took 11.4 and 14.2 s against 12.4 and 19.7 s, and its figure moved from 0.126 to 0.119 and from 0.138 to 0.123 % FS at tt, and from 0.0744 to 0.0757 % FS at slow_cold in the low range: about 0.015 % FS is the bench's numerical floor. A 100 ns step left the 190 ns base window before a pulse without a point in one of the linearity runs at tt (the measure failed), and a 300 ns step did the same in ``hold``, so 50 ns keeps three points there. At 50 ns most of a ``hold`` run is its 13 strobe edges, each of which takes about 370 steps of 10 to 100 ps through the bootstrap's logic (time points of the tt run, high range).
   3. Not taken, because they saved little or moved a figure: steps up to 100 ns in ``pulse`` (9.2 and 13.7 s became 7.6 and 9.6 s, about 2 CPU-minutes over its 66 runs, but the high range's gain moved by 0.05 percent, and 50 ns gave no steady saving) and in ``tail`` (no change); a quiet 100 ns step in the model's pile-up record 6 us after a hit (13 percent shorter, and its figure moved from 0.0027 to 0.0022 % FS over 3000 hits); exponentials of the model bench's step computed once a step size (no measurable change). The operating point of every transient bench takes about 1850 Newton iterations of dynamic gmin stepping (1.8 s at tt), and Newton alone did not converge in 1000 iterations. The model's block runs start from the nominal operating point's 399 node voltages as ``.nodeset``, which makes each iteration about four times slower (1857 iterations in 6.8 s against 1725 in 1.7 s without them at tt), but without them the runs at fast_hot in the low range found no operating point, and with the 86 nodes outside the preamplifier and the tail stage the sweep at slow_cold in the high range took 6.7 s against 0.7 s, and the pulse run found no operating point at all three corners tried. The model's own ngspice runs now set ``num_threads=1``, as the sign-off's runs do; that changed nothing in their time, because they already ran on one thread.

   With the first two, ``.ci/run`` on a clean clone of commit ff86b04 took 19.6 minutes and 143.3 CPU-minutes (user 142.5, sys 0.8): the spec check 17.7 minutes and the faults 0.8. By the file times the spec check's runs took about 139 CPU-minutes: ``hold`` 48, ``model`` 30, ``linearity`` 15, ``pulse`` 15, ``tail`` 14, ``vce`` 7, ``loop`` 4, ``channel`` 2 and the rest 4. ``pulse`` and ``tail`` did not change and took 30 and 23 percent more than in the run of commit 69a1209, so the spread between runs under load is larger than the margin of 6.7 CPU-minutes. The budget is met in this run, so ``ci_time`` has left ``signoff/pending``; a later run that passes 150 CPU-minutes puts it back.

   With every block drawn and extracted, ``.ci/run`` on a clean clone of commit dafe328 took 19.1 minutes and 131.8 CPU-minutes (user 130.8, sys 1.0), with the five block configurations and their layout fault added. The run of commit db6c452 before it stopped after 19.8 minutes at the vce bench's stall (Power-up of the vce bench), having spent 136.2 CPU-minutes by then. Records ran beside neither run.

Pedestal strobe before the chain is up
   The early strobe of the channel bench at 5 us found ``shp`` and ``out`` at 0 V, because the bias lines and the preamplifier take about 20 us to come up. It now comes at 30 us, and the bench prints the hold node against ``shp``.

First pass in hold
   The hold bench's first pass found the peak 64 ns after the charge, because its pulse came while the switch was open and ``shp`` was without the hold capacitor. The first-pass pulse now comes in track.

Loop bench at ff and -20 C
   At ff, -20 C and 3.6 V in the low range the ``loop`` bench gave no value, because its ringing check takes the logarithm of the step response at 400 ns, which has crossed zero there (-0.55 mV). Its phase margin was 72.8 deg. The bench now reads the tail at 200 and 300 ns, before it reaches the baseline, and gave 72.8 deg and 1.2 percent ringing there (``signoff sim ... loop --corner fast_hot --at temp=-20``, extracted preamplifier).

Weight pair stalled in a coarse power-up
   A power-up transient of the whole channel with a 10 ns or 100 ns output step stopped at 0.58 us with "timestep too small" on a weight-pair npn13G2, whose self-heating network received NaN while the pair still carried no current (tt, one mismatch sample in ten). The benches use steps of 2 to 5 ns and did not stop. Own decks of the channel must use the same steps.

Headroom of the baseline
   The baseline rows (``baseline_CORNER_RANGE``) hold the mean and 3 sigma of the ``shp`` baseline over the mismatch samples inside the window that the stages after it allow. The window comes from ``benches/headroom_ramp.sp``. In track and 80 us after the supply ramp, the deck ramps a current from -40 to +100 uA into ``shp`` over 100 us, which gives the static curves of ``shp`` and of the track-and-hold follower's output. It takes a step of one sixth of full scale from the slope at the nominal baseline, fits six such steps from every baseline on both curves with the linearity bench's straight line, and widens the window from the nominal baseline while neither curve deviates by more than 0.3 percent of full scale, which is about what the linearity row leaves. It prints ``window_lo_v`` and ``window_hi_v`` and lists the deviations every 20 mV of baseline. You can run it at every corner and range with::

      signoff sim records/klostrip_records.toml headroom_ramp --corner tt,slow_cold,fast_hot --at range_hi=1,0 --samples 0 -j 3

   On the circuits before attempt 2 the deck gave 0.566 to 0.781 V at fast_hot in the low range (extracted preamplifier). The first windows came from plain decks of the schematic with the same method and gave 0.570 to 0.820 V there, and the 1 percent point of the mismatch samples was near 0.755 V, so the deck's upper edge is the closer one.

   ``benches/headroom_levels.sp`` gives each integrator device's least margin to saturation (Vds less the model's saturation voltage) over a full-scale pulse, from ``signoff sim records/klostrip_records.toml headroom_levels --corner CORNER --at range_hi=0 --samples 0``. The attempts below were judged by ``linearity_mismatch`` at fast_hot in the low range, where the first one missed.

   .. list-table::
      :header-rows: 1
      :widths: 5 40 30 25

      * - Attempt
        - Change
        - Worst of 10 samples, fast_hot, low range
        - Result
      * - 1
        - The baseline spread was cut at its sources, from 64 to 37 mV at tt (see Baseline spread from mismatch).
        - 1.92 % FS (sample 7, 3 of 10 above 1 %, nominal 0.57 %), ``.ci/run`` on a clean clone, extracted preamplifier
        - Kept. The miss was read as a baseline too high for the second integrator's input pair, whose margin to saturation at the top of a full-scale pulse was 13 mV at fast_hot.
      * - 2
        - The second integrator's input pair sits on wells at vdd. The body effect raises its threshold by 0.22 V (slow_cold) to 0.46 V (fast_hot), so its sources rise by as much, which is most where the supply is highest. Its degeneration went from 8.4 k to 6.13 k, because the source now moves against a fixed well and gmb (0.37 gm at tt) lowers the pair's transconductance.
        - 1.67 % FS (sample 7, 1 of 10 above 1 %, nominal 0.21 %), ``signoff sim signoff/klostrip.toml linearity --corner fast_hot --samples 10 --at range_hi=0 -j 2``, extracted preamplifier
        - Kept, with the margin of the second integrator's pair at fast_hot now 0.49 V. Sample 7 still missed (see below).
      * - 3
        - The first integrator's input pair sits on wells at vdd too, which lifts its sources by 0.21 V (slow_cold) to 0.5 V (fast_hot). Its degeneration went from 32.6 k to 23.8 k for the gain.
        - 0.12 % FS (sample 10, none above 1 %, nominal 0.09 %), the same command with ``-j 3``, extracted preamplifier, commit bfc766f. With the capacitor below, 0.14 % FS (sample 10, nominal 0.11 %), commit b7d733e
        - Kept. In sample 7 the first integrator's pair kept 0.45 V of margin (with the first sizing of its degeneration, see below).

   Sample 7 of fast_hot was no baseline miss
      Its baseline was 0.758 V, inside the window, but its gain fell at the top of the range (1.82 against 1.97 mV/fC). The tail stage's outputs sat at a common level of 0.785 V against 0.920 V nominal, because their level is the difference of the fold sources and pair A's currents on the loads, and the first integrator's pair, whose gates they drive, went down to 0.11 V of Vds against a saturation voltage of 0.19 V at the tail stage's peak. This was read with the levels deck's probes on that sample's own run deck. Attempt 3 gives the first integrator's pair the same body effect as the second.

   Peaking time slowed by the wells on vdd
      With attempt 3 the high range peaked at 102.38 ns at tt and 120.23 ns at slow_cold, against at most 120 ns and against 115.4 ns at most over the corners before (``signoff sim signoff/klostrip.toml pulse --corner slow_cold,tt,fast_hot --at range_hi=1,0 --samples 0``, extracted preamplifier, commit bfc766f). The first integrator's capacitor went from 0.6 to 0.53 pF, which gave 116.21 ns there on a copy of the circuits, and the figures below come from the circuits with it. The capacitor changes no level, so the ramp's windows and the baselines hold for both.

   Degeneration sized with the body factor of a tied well
      The first integrator's 23.8 k was first sized as 21.6 k from the gmb that the pair had with its wells on its sources (0.49 gm at tt). With the wells on vdd the body factor is lower (0.35 at tt), and the gain in the low range rose by 7.8 percent at tt (``headroom_levels`` at tt, schematic).

   The least margin to saturation of each device over a 400 fC pulse, nominal, with attempt 3 and the capacitor below (``headroom_levels`` at each corner, low range, extracted preamplifier) is given here. Before attempt 2 the second integrator's pair had about 13 mV at fast_hot and the first integrator's pair about 16 mV (the same probes in a deck of the schematic). The tightest devices are now the second integrator's source at slow_cold, whose source the body effect lifts toward a 3.0 V supply, and the mirror output at fast_hot, which comes near the edge only in the undershoot after the pulse and sets the lower edge of the window.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Device
        - tt
        - slow_cold
        - fast_hot
      * - First integrator, source (``xm_src_p``)
        - 501 mV
        - 157 mV
        - 856 mV
      * - First integrator, input pair (``xm_in_n``)
        - 596 mV
        - 620 mV
        - 565 mV
      * - Second integrator, source (``xm_src_p``)
        - 380 mV
        - 62 mV
        - 714 mV
      * - Second integrator, input pair (``xm_in_n``)
        - 491 mV
        - 531 mV
        - 443 mV
      * - Second integrator, mirror output (``xm_mir_out``)
        - 81 mV
        - 151 mV
        - 9 mV
      * - Second integrator, baseline source (``xm_base``)
        - 1282 mV
        - 970 mV
        - 1601 mV

   With attempt 3 the ramp gives the windows below (``headroom_ramp``, extracted preamplifier, commit bfc766f). The nominal baseline is the ramp's ``shp`` at zero current, and the room is its distance to the nearer edge, against an aim of 1.5 times the 3 sigma. The 3 sigma comes from the baselines of the ten samples of the ``linearity_mismatch`` runs above and below (the same seeds and settling as ``pulse``). No such run was made at tt, so the table gives there the 37 mV (one sigma) of ``pulse`` at tt from Baseline spread from mismatch. The wells moved no DC gain, and the two ranges gave the same spread at fast_hot.

   .. list-table::
      :header-rows: 1
      :widths: 14 14 18 18 18 18

      * - Corner
        - Nominal baseline
        - High range (750 mV)
        - Low range (800 mV)
        - 3 sigma, high and low
        - Room, high and low
      * - tt
        - 0.806 V
        - 0.570 to 1.390 V
        - 0.560 to 1.345 V
        - 111 and 111 mV
        - 236 and 246 mV
      * - slow_cold
        - 0.872 V
        - 0.570 to 1.105 V
        - 0.560 to 1.060 V
        - 83 and 81 mV
        - 233 and 188 mV
      * - fast_hot
        - 0.740 V
        - 0.580 to 1.275 V
        - 0.570 to 1.225 V
        - 81 and 81 mV
        - 160 and 170 mV

   The lower edge is the second integrator's mirror output leaving saturation at every corner. The upper edge is the track-and-hold follower's current source at slow_cold and the second integrator's input pair at tt and fast_hot, where the ramp moves its drain but not its gate.

   The other rows were run on the circuits of commit b7d733e with ``signoff sim signoff/klostrip.toml`` and the extracted preamplifier:

   .. list-table::
      :header-rows: 1
      :widths: 30 35 35

      * - Row
        - Figure
        - Run
      * - ``peaking``, ``gain_high``, ``gain_low``
        - 85.87 to 116.21 ns, 4.95 to 5.13 and 1.99 to 2.07 mV/fC (nominal)
        - ``pulse`` at every corner, both ranges, ``--samples 0``
      * - ``linearity``
        - 0.12 and 0.14 % FS at tt, 0.04 and 0.07 % FS at slow_cold, and 0.11 % FS at fast_hot in the low range (nominal, high and low range)
        - ``linearity`` at tt with ``--samples 0``, and the nominal runs of the mismatch runs below
      * - ``linearity_mismatch``
        - 0.14 % FS at fast_hot and 0.08 % FS at slow_cold in the low range, 0.06 % FS at slow_cold in the high range, none above 1 %
        - ``linearity`` with 10 samples. The high range at fast_hot gave 0.10 % FS on commit bfc766f, and tt was not run with samples.
      * - ``enc``, ``power``, ``hold``
        - 2290 e, 7.03 and 7.10 mW, 0.078 and 0.090 % FS
        - ``enc power hold --corner tt --samples 0``
      * - ``tail``, ``tail_undershoot``
        - 3.49 % of peak (sample 7) and 0.31 % of undershoot in the low range
        - ``tail --corner slow_cold --at range_hi=0 --samples 10``. The high range was not run.


Channel model
-------------

Preamplifier fitted with one rise pole
   The first model had the preamplifier as its feedback pole and one rise pole. Its fit to the AC transfer between ``in`` and ``pout``, ``pref`` left errors of 4 to 6.5 percent over 20 kHz to 20 MHz, and the model's peak missed the transistors' by 2.0 percent at fast_hot in the high range (``signoff sim signoff/klostrip.toml model --corner fast_hot``). The loop's finite gain takes about 5 percent of the charge once the strip capacitance takes over from Rf, which is a doublet near 500 ns, and the closed loop rises with two poles (near 5 ns and 1 ns). The preamplifier model now carries both, and the fit error is below 1 percent at tt and fast_hot.

Output stage that expands with level
   At fast_hot the transistors' peak at ``shp`` was 2.7 percent (high range) and 2.9 percent (low range) above the AC response's own pulse, while every earlier stage was within 0.5 percent of its small-signal pulse. The second integrator's output stage gains about 3 percent from its rest point to 0.3 V above it, as a DC sweep of the input current shows at ``shp`` against the first integrator's outputs. A cubic fitted to that sweep up to 1.1 times full scale gave 4.2 percent of expansion at 0.4 V where the sweep gives 3.0, so the model now bends ``shp`` by the swept curve itself, read as a table, which ends where the preamplifier clamps.

Fits weighted by the channel's band
   Weighting each block's fit by how much the channel passes at each frequency moved the product's peak from 1.5 percent above the AC response to 1 percent below it at fast_hot in the low range, because the weighted fits settled on other minima. The fits are unweighted again, and the richer preamplifier model removed the bias instead.

Operating points of the block runs
   The enc bench's hints for the sampling switch stalled the operating point at fast_hot in the low range. Without them the operating point finds the switch on at every corner, but at other tail settings (0.30, 0.55 and 0.60 of vdd) it failed again at that corner, and the DC sweep stalled at its first point. These runs now start from every node voltage of the nominal operating point. A fresh operating point in the pulse run found the boost capacitor empty at tt in the high range, which left the hold capacitor off ``shp``, and the transistor peak read 483 mV at 68 ns (22 percent off the model). The pulse run now starts from the nominal operating point held by ``.ic``, and each AC run and the pulse run fail unless the switch has at least 1.5 V of gate drive. With the track-and-hold's logic and boost path on the divided rail, the nominal operating point left the switch 0.87 V of gate drive at slow_cold in the low range, so the nominal run now takes the enc bench's switch hints with gmin raised to 1e-11. Given to every block run, the same hints put the switch at -0.77 V in the AC run at a tail setting of 0.375 at tt (``.ci/run`` on a clean clone, commit 82f4db5), because they fight the nominal point's own node voltages, so only the nominal run takes them. The model row then gave 0.03 to 0.41 percent at every corner and range (``signoff sim signoff/klostrip.toml model --at range_hi=1,0``, commit bce3e59).

   With the trimmed channel the hints no longer helped: the nominal run at slow_cold and the runs at other tail settings at tt came up with 0.84 to 0.87 V of gate drive, and the nominal run at fast_hot in the low range found no operating point (``.ci/run`` on a clean clone, commit 3da54ab). The boost capacitor's charge has no DC path, so an operating point may settle either way. The small-signal runs and the DC sweep now hold the switch's gate and the boost capacitor's top plate through 1 G at vdd + 0.5 V, which gave 2.59 V of gate drive in the nominal run at slow_cold and 2.95 V at the 0.6 tail setting at tt, and the nominal run at fast_hot in the low range converged with gmin at 1e-10 (1e-11 and 1e-12 failed). Left to itself the DC sweep's switch also came up off, and the boost path then moved the ``shp`` baseline by 14 mV (slow_cold) to 53 mV (tt, low range) against the nominal run, so the sweep takes the same hold. The ``enc`` bench has the same weakness: its operating point at slow_cold leaves the switch with 0.87 V of gate drive, and did before the trim (-0.87 V at commit 03e4833), so its ENC at slow_cold is taken with the hold capacitor off ``shp``. It is not changed yet and is listed under Open points.

Held level read before ``out`` had settled
   The first pulse run read the track-and-hold's pedestal 0.5 us after the strobe and its droop over the next 4.5 us. The follower takes about 2 us to charge the 50 pF on ``out`` from its track level, so the droop read 163 kV/s. The held level is now read 3.5 us after the strobe and the droop over the 5 us after that (-0.6 V/s at tt).

Baseline shift at 100 kHz
   The pile-up figure first took the mean level of ``shp`` that every hit of the model's 100 kHz record found, 1.67 percent of full scale at tt and 1.40 to 1.99 over the corners (``make model_records`` at commit 09bba2d). For Poisson arrivals that mean is the rate times the area of one hit's response (Campbell's theorem), so any unipolar chain reads about 1.7 percent there whatever its baseline does. One chamber hit on the schematic channel at tt has an area of 170.6 ns times its peak (1.71 percent at 100 kHz), and the model's isolated hit has 171.9 ns. Its spread over the corners follows that area (143 ns at fast_hot to 207 ns at slow_cold in the model), and over 10,000 hits it also carries about 0.1 percent of statistical error (one sigma, from batches of 500 hits).

   The figure is now the size of the mean level that the hits outside pile-up find, where a hit is in pile-up when another arrived in the 2 us before it. Two microseconds after a full-scale hit its main lobe is over and its slow tail lies within 0.4 percent of full scale at every corner (-0.07 at tt, -0.39 at slow_cold, +0.18 at fast_hot), so the hits outside pile-up see on average only the rate times the area of the response beyond 2 us. At tt the figure is 0.0067 percent of full scale (the level is 0.0067 percent low, and the rate times the late area gives -0.0079), with 18.2 percent of the hits in pile-up and a mean level of 1.64 percent (``signoff sim signoff/klostrip.toml model --corner tt``, model from block runs with the extracted preamplifier, code of commit 11f09e0). ``make model_records`` with the same code gives 0.0067 (tt), 0.055 (slow_cold) and 0.022 percent (fast_hot), mean levels of 1.38 to 1.95 percent and an rms spread of the held step outside pile-up of 0.018 to 0.105 percent (page "Channel model"), so the stretch row is met at all three corners. The isolated hit returns within 0.01 percent of full scale only 4.2 to 6.4 us after it. A 4.2 us window would lower the figure to 0.001 percent at tt and 0.009 at slow_cold, so 2 us is the conservative choice. The held shift of all hits is now taken against the isolated hit's own peak (748 mV at tt) rather than against 750 mV, so it reads 0.17 percent at tt where it read -0.09.

   The tails of the record first ran in 20 ns steps, in which a hit read 0.41 percent of full scale high 1 us after it against the same hit in 1 ns steps and against the product of the block responses, because each block updates its state with the input of the same step. The level outside pile-up then read -0.0019 percent at tt instead of about -0.008. The tails now run in 5 ns steps (0.07 percent high at 1 us), which doubles the record's run time. These step figures come from the isolated hit rerun in Icarus with the record's steps on the tt parameters of the run above. From 3 us after a hit the tails then run in 20 ns steps, which halves the record's run time again. On 2000 hits with the tt parameters of the run above the level outside pile-up read -0.0042 percent with these steps, -0.0068 with 5 ns throughout and -0.0018 with 20 ns throughout, and the mean level 1.255, 1.253 and 1.281 percent (Icarus on the model bench alone, 105, 199 and 101 s).

Planted faults
--------------

Feedback capacitor fault drawn in the layout only
   The first version of the planted feedback capacitor slip changed only the layout (the high range's Cf drawn with the low range's 31.6 um side). LVS compares the capacitor's area, so ``signoff extract`` stopped with a mismatch of 665.64 against 998.56 um2 and wrote no netlist, and the fault's build would have crashed. A designer who copies the wrong side carries it into the schematic too, so the patch now changes both. Both views then match, the extracted Cf grows to about 1.5 pF, the model's decay moves from 101 to 155 ns and its peak by 24 percent, and the held step at tt falls from 378 to 286 mV, below the 300 mV of ``function_tt`` (``signoff sim signoff/klostrip.toml channel --corner tt`` and ``model --corner tt --at range_hi=1`` on a patched copy, commit 388c457).

Open points
-----------

These were seen on the way and are not rows of the specification. They are kept here until a circuit change settles them.

* The bias lines and the replica filter take about 72 us at slow_cold to settle within 0.1 percent of full scale after the supply ramp, against 60 us in the plan. Nothing starts for about 12 us, because the 2.5 us filters on ``vbn`` and ``vbp`` are in series and ``vcas`` is charged by 10 uA. The power-up benches (``channel``, ``vce`` and ``power``) wait 80 us, and the others start from the operating point.
* The ``shp`` baseline is 740 mV at fast_hot and 872 mV at slow_cold, and its corner part comes from the bench current times rppd. The room left for its spread is smallest at slow_cold in the low range, where the track-and-hold follower's current source sets the top of the window (see Headroom of the baseline).
* The common level of the tail stage's outputs follows the difference of the fold sources and pair A's currents on the loads, so mismatch moves it far (135 mV low in one of ten samples at fast_hot). The integrators' wells on vdd leave room for it, but it also sets the first integrator's source headroom at slow_cold.
* The tail stage takes 228 uA against 200 uA in the plan's budget, and its noise share is about 680 e against 500 e.
* After a 1.5 pC hit in the high range the baseline is 55 mV (tt) and 92 mV (slow_cold) low 2 us later, and a 75 fC hit there reads 4.6 to 7.2 percent high against its own baseline. From 5 us on the error is below 0.15 percent (``doc/long_runs.rst``).
* The gain per electron rises with the strip capacitance, by 3.5 percent at tt, 2.5 percent at slow_cold and 4.1 percent at fast_hot from 0 to 200 pF (``make enc_sweep``). The cause is not found yet.
* The ``enc`` bench's operating point at slow_cold leaves the sampling switch off (0.87 V of gate drive), so its ENC there is taken with the hold capacitor off ``shp`` (see Operating points of the block runs).
* The loop's stability is shown at 150 pF only, because the loop bench holds that capacitance. A shorter strip raises the loop's feedback factor.
* A delta charge undershoots by 8.7 percent of its peak and is back within 1 percent only 1.6 us after the input (``make pulse_shapes``, extracted preamplifier, at the unit trim code), because the tail stage subtracts a tail that a delta charge does not have. The plan's first-order estimate was about 20 percent.
