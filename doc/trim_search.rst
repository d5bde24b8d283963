.. Written by scripts/trim_search.py from the runs under build/trim_search. Do not edit.

Trim search
===========

The trim pins ``trim0``, ``trim1`` and ``trim2`` set a code c = trim0 + 2 trim1 + 4 trim2, which scales every shaping time constant by 0.76 + 0.06 c. Code 4 is the untrimmed channel. The code of a chip is chosen from its peaking time at 27 C and 3.3 V and is held over temperature and supply. This page gives the peaking time and gain of the ``pulse`` bench at every code in both ranges at five corners of process and passives, all at 27 C and 3.3 V, and the code chosen for each corner.

The chosen code is the one whose larger distance from 100 ns over the two ranges is smallest. A tie goes to the code nearer the unit code 4, then to the lower code. The codes are kept in ``records/trim_codes.csv``, from which the sign-off's ``trim`` bench takes each corner's code. A corner that was not searched stands there at code 4 with its peaking times given as not run.

Chosen codes
------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process and passives
     - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Commit
   * - tt
     - tt, typical passives and bipolars
     - 5
     - 1.06
     - 100.69
     - 99.92
     - f27a020
   * - slow_cold
     - ss, wcs passives and bipolars
     - 4
     - 1.00
     - not run
     - not run
     - not run
   * - fast_hot
     - ff, bcs passives and bipolars
     - 4
     - 1.00
     - not run
     - not run
     - not run
   * - fast_devices_slow_passives
     - ff and hbt bcs, res and cap wcs
     - 4
     - 1.00
     - not run
     - not run
     - not run
   * - slow_devices_fast_passives
     - ss and hbt wcs, res and cap bcs
     - 4
     - 1.00
     - not run
     - not run
     - not run

Every code
----------

tt
~~

tt, typical passives and bipolars. Code 5 is chosen, 0.69 ns from 100 ns at most.

.. list-table::
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 93.06
     - 92.42
     - 4.643
     - 1.858
   * - 1
     - 0.82
     - 94.73
     - 94.04
     - 4.788
     - 1.915
   * - 2
     - 0.88
     - 96.39
     - 95.69
     - 4.937
     - 1.974
   * - 3
     - 0.94
     - 97.86
     - 97.12
     - 5.061
     - 2.022
   * - 4
     - 1.00
     - 99.36
     - 98.66
     - 5.214
     - 2.081
   * - 5 (chosen)
     - 1.06
     - 100.69
     - 99.92
     - 5.316
     - 2.123
   * - 6
     - 1.12
     - 101.98
     - 101.22
     - 5.430
     - 2.166
   * - 7
     - 1.18
     - 103.19
     - 102.41
     - 5.517
     - 2.200

slow_cold
~~~~~~~~~

Not run (ss, wcs passives and bipolars).

fast_hot
~~~~~~~~

Not run (ff, bcs passives and bipolars).

fast_devices_slow_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~

Not run (ff and hbt bcs, res and cap wcs).

slow_devices_fast_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~

Not run (ss and hbt wcs, res and cap bcs).

Run
---

The whole search is ``make trim_search``, which runs ``python3 -m scripts.trim_search run -j JOBS``. For each corner it runs the ``pulse`` bench once over both ranges and every code with the command below, at most JOBS runs at a time, and reads the figures from what ``signoff sim`` prints. Use ``--corners`` with a list of corners to run only those, and ``--schematic`` to simulate every block from its schematic (``make trim_search TRIM_OPTIONS="--corners tt"`` passes them on). To rewrite this page and the table from the runs under ``build/trim_search``, use ``python3 -m scripts.trim_search write``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Started
     - Commit
     - Minutes
     - Exit
     - Netlists
   * - tt
     - 2026-12-24 09:58 UTC
     - f27a020
     - 1.1
     - 0
     - on the schematics with estimated wire loads

Each corner was started by the first command below and ran the second:

.. code-block:: none

   python3 -m scripts.trim_search run -j 2 --corners tt --schematic
   signoff sim signoff/klostrip.toml pulse --corner tt --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 2 --out build/trim_search/tt --schematic
