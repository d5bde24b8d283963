Crossings
=========

The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature together. Each block's shortest bench is also run at the crossings of the specification's ranges, outside CI, so that a block which stops working between the corners is seen. The crossings are corners of the crossings' configuration in ``records/``, which includes the locked limits, adds the crossing corners and repeats the project's own rows, so that every figure is judged against the same row as in the sign-off.

Method
------

Each status in the first table is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, and the power row is judged at typical only, so power has no row here and is run at each crossing's code as a record.

Each crossing runs at the trim code chosen for its process and passives at 27 C and 3.3 V (``records/trim_codes.csv``, written by ``make trim_search``), held at the crossing's temperature and supply as a chip would hold it. The untrimmed peaking time is the pulse bench at the unit code 4. ENC (high range), the tail residual and the power (the larger of the two ranges) at the code are bounded by the worst unit-code value over the three sign-off corners, from the same run.

To run all of it, use ``make crossings`` (``JOBS=2`` and ``PARALLEL=1`` by default). To write the tables again from the runs under ``build/crossings``, use ``python3 -m scripts.crossings --write-only``.

.. include:: tables/crossings.rst

Reading
-------

Every block works at every crossing where its bench found an operating point. Every row that gave a figure is met, the gain rows included, and every crossing whose pulse ran peaks within 90 to 110 ns at the code of its process. The misses are these.

No figure
   With ff devices and bcs passives at -20 C and 3.6 V, the vce bench's low-range run stalled about 1 us into the run on the tail stage's output clamp npn13G2 (timestep too small), and the untrimmed pulse found no operating point. At 85 C and 3.0 V with the same devices the enc bench found no operating point, although the benches that start from ``benches/steady.inc`` did after their gmin steps were made finer (design notes, Operating point with ff devices at 85 C and 3.0 V). These are failures of the simulator, not of the circuit. The vce bench's later gmin and iteration change finishes its run there (design notes, Power-up of the vce bench), which the tables above do not include because the crossings were not run again; the other two are open.

ENC against the corners' bound
   The ENC at a crossing's code is bounded by the worst unit-code ENC of the three sign-off corners. Two crossings at 85 C and 3.0 V with slow passives exceed it, because the slow passives at 85 C lower the gain at ``shp`` while the input transistor's noise stays, so no code meets the bound there. Both stay far inside the specification's 4500 e.
