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
     - 4
     - 1.00
     - 100.21
     - 99.28
     - 90f6a6f
   * - slow_cold
     - ss, wcs passives and bipolars
     - 2
     - 0.88
     - 103.74
     - 102.91
     - 90f6a6f
   * - fast_hot
     - ff, bcs passives and bipolars
     - 7
     - 1.18
     - 97.50
     - 96.25
     - 90f6a6f
   * - fast_devices_slow_passives
     - ff and hbt bcs, res and cap wcs
     - 2
     - 0.88
     - 103.93
     - 103.08
     - 90f6a6f
   * - slow_devices_fast_passives
     - ss and hbt wcs, res and cap bcs
     - 7
     - 1.18
     - 97.31
     - 96.13
     - 90f6a6f

Every code
----------

tt
~~

tt, typical passives and bipolars. Code 4 is chosen, 0.72 ns from 100 ns at most.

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
     - 75.24
     - 74.40
     - 5.145
     - 2.069
   * - 1
     - 0.82
     - 81.76
     - 80.89
     - 5.169
     - 2.075
   * - 2
     - 0.88
     - 88.71
     - 87.82
     - 5.139
     - 2.062
   * - 3
     - 0.94
     - 94.47
     - 93.51
     - 5.143
     - 2.062
   * - 4 (chosen)
     - 1.00
     - 100.21
     - 99.28
     - 5.143
     - 2.064
   * - 5
     - 1.06
     - 105.57
     - 104.57
     - 5.140
     - 2.061
   * - 6
     - 1.12
     - 111.42
     - 110.41
     - 5.107
     - 2.047
   * - 7
     - 1.18
     - 116.38
     - 115.31
     - 5.103
     - 2.044

slow_cold
~~~~~~~~~

ss, wcs passives and bipolars. Code 2 is chosen, 3.74 ns from 100 ns at most.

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
     - 87.31
     - 86.49
     - 4.792
     - 1.926
   * - 1
     - 0.82
     - 95.27
     - 94.43
     - 4.809
     - 1.931
   * - 2 (chosen)
     - 0.88
     - 103.74
     - 102.91
     - 4.778
     - 1.917
   * - 3
     - 0.94
     - 110.72
     - 109.86
     - 4.777
     - 1.915
   * - 4
     - 1.00
     - 117.76
     - 116.87
     - 4.780
     - 1.918
   * - 5
     - 1.06
     - 124.24
     - 123.28
     - 4.774
     - 1.914
   * - 6
     - 1.12
     - 131.37
     - 130.36
     - 4.740
     - 1.900
   * - 7
     - 1.18
     - 137.38
     - 136.29
     - 4.732
     - 1.897

fast_hot
~~~~~~~~

ff, bcs passives and bipolars. Code 7 is chosen, 3.75 ns from 100 ns at most.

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
     - 64.37
     - 63.39
     - 5.508
     - 2.217
   * - 1
     - 0.82
     - 69.57
     - 68.57
     - 5.541
     - 2.226
   * - 2
     - 0.88
     - 75.11
     - 74.13
     - 5.513
     - 2.212
   * - 3
     - 0.94
     - 79.74
     - 78.69
     - 5.522
     - 2.215
   * - 4
     - 1.00
     - 84.41
     - 83.36
     - 5.519
     - 2.216
   * - 5
     - 1.06
     - 88.69
     - 87.60
     - 5.522
     - 2.215
   * - 6
     - 1.12
     - 93.42
     - 92.32
     - 5.487
     - 2.199
   * - 7 (chosen)
     - 1.18
     - 97.50
     - 96.25
     - 5.482
     - 2.198

fast_devices_slow_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~

ff and hbt bcs, res and cap wcs. Code 2 is chosen, 3.93 ns from 100 ns at most.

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
     - 87.48
     - 86.70
     - 5.057
     - 2.030
   * - 1
     - 0.82
     - 95.48
     - 94.59
     - 5.077
     - 2.038
   * - 2 (chosen)
     - 0.88
     - 103.93
     - 103.08
     - 5.048
     - 2.023
   * - 3
     - 0.94
     - 110.97
     - 110.03
     - 5.050
     - 2.023
   * - 4
     - 1.00
     - 117.92
     - 117.01
     - 5.049
     - 2.024
   * - 5
     - 1.06
     - 124.37
     - 123.36
     - 5.050
     - 2.023
   * - 6
     - 1.12
     - 131.45
     - 130.43
     - 5.015
     - 2.009
   * - 7
     - 1.18
     - 137.59
     - 136.47
     - 5.010
     - 2.005

slow_devices_fast_passives
~~~~~~~~~~~~~~~~~~~~~~~~~~

ss and hbt wcs, res and cap bcs. Code 7 is chosen, 3.87 ns from 100 ns at most.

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
     - 64.17
     - 63.26
     - 5.209
     - 2.098
   * - 1
     - 0.82
     - 69.39
     - 68.43
     - 5.232
     - 2.105
   * - 2
     - 0.88
     - 74.94
     - 74.01
     - 5.206
     - 2.092
   * - 3
     - 0.94
     - 79.56
     - 78.56
     - 5.210
     - 2.092
   * - 4
     - 1.00
     - 84.30
     - 83.28
     - 5.209
     - 2.094
   * - 5
     - 1.06
     - 88.52
     - 87.46
     - 5.210
     - 2.093
   * - 6
     - 1.12
     - 93.28
     - 92.18
     - 5.176
     - 2.079
   * - 7 (chosen)
     - 1.18
     - 97.31
     - 96.13
     - 5.167
     - 2.075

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
     - 2026-12-24 16:11 UTC
     - 90f6a6f
     - 0.5
     - 1
     - on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them
   * - slow_cold
     - 2026-12-24 16:11 UTC
     - 90f6a6f
     - 0.5
     - 1
     - on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them
   * - fast_hot
     - 2026-12-24 16:12 UTC
     - 90f6a6f
     - 0.6
     - 1
     - on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them
   * - fast_devices_slow_passives
     - 2026-12-24 16:12 UTC
     - 90f6a6f
     - 0.5
     - 1
     - on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them
   * - slow_devices_fast_passives
     - 2026-12-24 16:13 UTC
     - 90f6a6f
     - 0.4
     - 1
     - on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them

Each corner was started by the first command below and ran the second:

.. code-block:: none

   python3 -m scripts.trim_search run -j 8
   signoff sim signoff/klostrip.toml pulse --corner tt --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/tt

   python3 -m scripts.trim_search run -j 8
   signoff sim signoff/klostrip.toml pulse --corner slow_cold --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_cold

   python3 -m scripts.trim_search run -j 8
   signoff sim signoff/klostrip.toml pulse --corner fast_hot --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_hot

   python3 -m scripts.trim_search run -j 8
   signoff sim crossings/klostrip_crossings.toml pulse --corner fast_devices_slow_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_devices_slow_passives

   python3 -m scripts.trim_search run -j 8
   signoff sim crossings/klostrip_crossings.toml pulse --corner slow_devices_fast_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_devices_fast_passives
