Design notes
============

Each note records a design failure met while the channel was built, with its cause and the fix that the circuits now carry. Figures come from schematic transients at the corner named, unless a note says otherwise.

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
