.. Written by scripts/trim_search.py from the runs under build/trim_search. Do not edit; the page that includes it is written by hand.

.. list-table:: Chosen codes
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
     - 100.05
     - 99.09
     - cebabc5
   * - slow_cold
     - ss, wcs passives and bipolars
     - 2
     - 0.88
     - 101.85
     - 100.96
     - cebabc5
   * - fast_hot
     - ff, bcs passives and bipolars
     - 7
     - 1.18
     - 98.66
     - 97.42
     - cebabc5
   * - fast_devices_slow_passives
     - ff and hbt bcs, res and cap wcs
     - 2
     - 0.88
     - 101.65
     - 100.75
     - cebabc5
   * - slow_devices_fast_passives
     - ss and hbt wcs, res and cap bcs
     - 7
     - 1.18
     - 98.76
     - 97.64
     - cebabc5

.. list-table:: Every code, tt (tt, typical passives and bipolars), code 4 chosen, 0.91 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 73.18
     - 72.24
     - 5.441
     - 2.182
   * - 1
     - 0.82
     - 80.39
     - 79.44
     - 5.456
     - 2.185
   * - 2
     - 0.88
     - 87.94
     - 86.99
     - 5.412
     - 2.167
   * - 3
     - 0.94
     - 94.06
     - 93.10
     - 5.396
     - 2.158
   * - 4 (chosen)
     - 1.00
     - 100.05
     - 99.09
     - 5.388
     - 2.157
   * - 5
     - 1.06
     - 105.66
     - 104.64
     - 5.365
     - 2.147
   * - 6
     - 1.12
     - 111.72
     - 110.75
     - 5.319
     - 2.127
   * - 7
     - 1.18
     - 116.94
     - 115.81
     - 5.296
     - 2.119

.. list-table:: Every code, slow_cold (ss, wcs passives and bipolars), code 2 chosen, 1.85 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 83.73
     - 82.88
     - 5.081
     - 2.037
   * - 1
     - 0.82
     - 92.55
     - 91.72
     - 5.091
     - 2.038
   * - 2 (chosen)
     - 0.88
     - 101.85
     - 100.96
     - 5.045
     - 2.020
   * - 3
     - 0.94
     - 109.32
     - 108.42
     - 5.025
     - 2.010
   * - 4
     - 1.00
     - 116.63
     - 115.68
     - 5.019
     - 2.010
   * - 5
     - 1.06
     - 123.40
     - 122.43
     - 4.994
     - 1.999
   * - 6
     - 1.12
     - 130.88
     - 129.87
     - 4.946
     - 1.980
   * - 7
     - 1.18
     - 137.11
     - 136.06
     - 4.922
     - 1.970

.. list-table:: Every code, fast_hot (ff, bcs passives and bipolars), code 7 chosen, 2.58 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 63.57
     - 62.51
     - 5.805
     - 2.329
   * - 1
     - 0.82
     - 69.31
     - 68.23
     - 5.825
     - 2.333
   * - 2
     - 0.88
     - 75.33
     - 74.24
     - 5.785
     - 2.316
   * - 3
     - 0.94
     - 80.25
     - 79.11
     - 5.774
     - 2.310
   * - 4
     - 1.00
     - 85.04
     - 83.95
     - 5.764
     - 2.309
   * - 5
     - 1.06
     - 89.56
     - 88.42
     - 5.747
     - 2.300
   * - 6
     - 1.12
     - 94.49
     - 93.34
     - 5.698
     - 2.280
   * - 7 (chosen)
     - 1.18
     - 98.66
     - 97.42
     - 5.681
     - 2.272

.. list-table:: Every code, fast_devices_slow_passives (ff and hbt bcs, res and cap wcs), code 2 chosen, 1.65 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 83.55
     - 82.68
     - 5.380
     - 2.155
   * - 1
     - 0.82
     - 92.38
     - 91.51
     - 5.394
     - 2.158
   * - 2 (chosen)
     - 0.88
     - 101.65
     - 100.75
     - 5.345
     - 2.137
   * - 3
     - 0.94
     - 109.17
     - 108.26
     - 5.327
     - 2.128
   * - 4
     - 1.00
     - 116.41
     - 115.49
     - 5.314
     - 2.126
   * - 5
     - 1.06
     - 123.21
     - 122.28
     - 5.293
     - 2.116
   * - 6
     - 1.12
     - 130.67
     - 129.71
     - 5.240
     - 2.094
   * - 7
     - 1.18
     - 136.95
     - 135.92
     - 5.221
     - 2.085

.. list-table:: Every code, slow_devices_fast_passives (ss and hbt wcs, res and cap bcs), code 7 chosen, 2.36 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 63.70
     - 62.67
     - 5.468
     - 2.195
   * - 1
     - 0.82
     - 69.42
     - 68.37
     - 5.483
     - 2.199
   * - 2
     - 0.88
     - 75.44
     - 74.42
     - 5.446
     - 2.182
   * - 3
     - 0.94
     - 80.36
     - 79.30
     - 5.432
     - 2.175
   * - 4
     - 1.00
     - 85.21
     - 84.14
     - 5.429
     - 2.177
   * - 5
     - 1.06
     - 89.70
     - 88.59
     - 5.409
     - 2.167
   * - 6
     - 1.12
     - 94.64
     - 93.51
     - 5.364
     - 2.149
   * - 7 (chosen)
     - 1.18
     - 98.76
     - 97.64
     - 5.344
     - 2.139

.. list-table:: Runs
   :header-rows: 1

   * - Corner
     - Started
     - Commit
     - Minutes
     - Exit
     - Netlists
     - Command
   * - tt
     - 2026-12-25 00:30 UTC
     - cebabc5
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner tt --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/tt``
   * - slow_cold
     - 2026-12-25 00:31 UTC
     - cebabc5
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner slow_cold --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_cold``
   * - fast_hot
     - 2026-12-25 00:31 UTC
     - cebabc5
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner fast_hot --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_hot``
   * - fast_devices_slow_passives
     - 2026-12-25 00:32 UTC
     - cebabc5
     - 0.4
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim records/klostrip_crossings.toml pulse --corner fast_devices_slow_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_devices_slow_passives``
   * - slow_devices_fast_passives
     - 2026-12-25 00:32 UTC
     - cebabc5
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim records/klostrip_crossings.toml pulse --corner slow_devices_fast_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_devices_fast_passives``
