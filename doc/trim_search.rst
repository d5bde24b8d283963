Trim search
===========

The trim pins ``trim0``, ``trim1`` and ``trim2`` set a code c = trim0 + 2 trim1 + 4 trim2, which scales every shaping time constant by 0.76 + 0.06 c. Code 4 is the untrimmed channel. The code of a chip is chosen from its peaking time at 27 C and 3.3 V and is held over temperature and supply. This page gives the peaking time and gain of the ``pulse`` bench at every code in both ranges at five corners of process and passives, all at 27 C and 3.3 V, and the code chosen for each corner.

The chosen code is the one whose larger distance from 100 ns over the two ranges is smallest. A tie goes to the code nearer the unit code 4, then to the lower code. The codes are kept in ``records/trim_codes.csv``, from which the sign-off's ``trim`` bench takes each corner's code. A corner that was not searched stands there at code 4 with its peaking times given as not run.

Running the search
------------------

The whole search is ``make trim_search``, which runs ``python3 -m scripts.trim_search run -j JOBS``. For each corner it runs the ``pulse`` bench once over both ranges and every code, at most JOBS runs at a time, and reads the figures from what ``signoff sim`` prints. Use ``--corners`` with a list of corners to run only those, and ``--schematic`` to simulate every block from its schematic (``make trim_search TRIM_OPTIONS="--corners tt"`` passes them on). To write the code table and the tables below again from the runs under ``build/trim_search``, use ``python3 -m scripts.trim_search write``. The two corners with crossed process and passives are corners of the crossings' configuration.

.. include:: tables/trim_search.rst

Reading
-------

The peaking time rises steadily with the code at every corner, and the gain stays nearly constant over the codes, because the code scales the shaper's resistors and capacitors together. Slow passives need a lower code and fast passives a higher one, so the corners of the passives, not those of the devices, set the chosen code.
