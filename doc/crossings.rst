Crossings
=========

The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature together. Each block's shortest bench is also run at the crossings of the specification's ranges, outside CI, so that a block which stops working between the corners is seen. The crossings are corners of the crossings' configuration in ``records/``, which includes the locked limits, adds the crossing corners and repeats the project's own rows, so that every figure is judged against the same row as in the sign-off.

Method
------

Each status in the first table is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, and the power row is judged at typical only, so power has no row here and is run at each crossing's code as a record.

Each crossing runs at the trim code chosen for its process and passives at 27 C and 3.3 V (``records/trim_codes.csv``, written by ``make trim_search``), held at the crossing's temperature and supply as a chip would hold it. The untrimmed peaking time is the pulse bench at the unit code 4. ENC (high range), the tail residual and the power (the larger of the two ranges) at the code are bounded by the worst unit-code value over the three sign-off corners, from the same run.

To run all of it, use ``make crossings`` (``JOBS=2`` and ``PARALLEL=1`` by default). To write the tables again from the runs under ``build/crossings``, use ``python3 -m scripts.crossings --write-only``.

.. include:: tables/crossings.rst
