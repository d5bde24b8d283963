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
     - 99.97
     - 98.98
     - 0ddbc70
   * - slow_cold
     - ss, wcs passives and bipolars
     - 2
     - 0.88
     - 101.75
     - 100.89
     - 0ddbc70
   * - fast_hot
     - ff, bcs passives and bipolars
     - 7
     - 1.18
     - 98.60
     - 97.38
     - 0ddbc70
   * - fast_devices_slow_passives
     - ff and hbt bcs, res and cap wcs
     - 2
     - 0.88
     - 101.56
     - 100.67
     - 0ddbc70
   * - slow_devices_fast_passives
     - ss and hbt wcs, res and cap bcs
     - 7
     - 1.18
     - 98.68
     - 97.57
     - 0ddbc70

.. list-table:: Every code, tt (tt, typical passives and bipolars), code 4 chosen, 1.02 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 73.05
     - 72.13
     - 5.103
     - 2.046
   * - 1
     - 0.82
     - 80.28
     - 79.35
     - 5.116
     - 2.049
   * - 2
     - 0.88
     - 87.83
     - 86.89
     - 5.074
     - 2.031
   * - 3
     - 0.94
     - 93.99
     - 93.02
     - 5.058
     - 2.023
   * - 4 (chosen)
     - 1.00
     - 99.97
     - 98.98
     - 5.050
     - 2.023
   * - 5
     - 1.06
     - 105.58
     - 104.57
     - 5.029
     - 2.013
   * - 6
     - 1.12
     - 111.68
     - 110.65
     - 4.984
     - 1.995
   * - 7
     - 1.18
     - 116.85
     - 115.79
     - 4.964
     - 1.985

.. list-table:: Every code, slow_cold (ss, wcs passives and bipolars), code 2 chosen, 1.75 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 83.60
     - 82.77
     - 4.755
     - 1.906
   * - 1
     - 0.82
     - 92.44
     - 91.59
     - 4.764
     - 1.908
   * - 2 (chosen)
     - 0.88
     - 101.75
     - 100.89
     - 4.721
     - 1.890
   * - 3
     - 0.94
     - 109.21
     - 108.35
     - 4.702
     - 1.881
   * - 4
     - 1.00
     - 116.56
     - 115.65
     - 4.695
     - 1.880
   * - 5
     - 1.06
     - 123.36
     - 122.41
     - 4.672
     - 1.870
   * - 6
     - 1.12
     - 130.82
     - 129.83
     - 4.627
     - 1.852
   * - 7
     - 1.18
     - 137.05
     - 135.98
     - 4.605
     - 1.843

.. list-table:: Every code, fast_hot (ff, bcs passives and bipolars), code 7 chosen, 2.62 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 63.45
     - 62.39
     - 5.456
     - 2.189
   * - 1
     - 0.82
     - 69.20
     - 68.12
     - 5.476
     - 2.194
   * - 2
     - 0.88
     - 75.23
     - 74.15
     - 5.437
     - 2.176
   * - 3
     - 0.94
     - 80.16
     - 79.03
     - 5.426
     - 2.171
   * - 4
     - 1.00
     - 84.95
     - 83.87
     - 5.417
     - 2.170
   * - 5
     - 1.06
     - 89.48
     - 88.33
     - 5.400
     - 2.162
   * - 6
     - 1.12
     - 94.41
     - 93.25
     - 5.355
     - 2.143
   * - 7 (chosen)
     - 1.18
     - 98.60
     - 97.38
     - 5.335
     - 2.134

.. list-table:: Every code, fast_devices_slow_passives (ff and hbt bcs, res and cap wcs), code 2 chosen, 1.56 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 83.42
     - 82.57
     - 5.032
     - 2.015
   * - 1
     - 0.82
     - 92.26
     - 91.45
     - 5.046
     - 2.018
   * - 2 (chosen)
     - 0.88
     - 101.56
     - 100.67
     - 4.999
     - 2.000
   * - 3
     - 0.94
     - 109.06
     - 108.19
     - 4.983
     - 1.990
   * - 4
     - 1.00
     - 116.32
     - 115.44
     - 4.969
     - 1.988
   * - 5
     - 1.06
     - 123.14
     - 122.19
     - 4.950
     - 1.979
   * - 6
     - 1.12
     - 130.59
     - 129.64
     - 4.901
     - 1.959
   * - 7
     - 1.18
     - 136.87
     - 135.80
     - 4.881
     - 1.951

.. list-table:: Every code, slow_devices_fast_passives (ss and hbt wcs, res and cap bcs), code 7 chosen, 2.43 ns from 100 ns at most
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high (ns)
     - Peaking, low (ns)
     - Gain, high (mV/fC)
     - Gain, low (mV/fC)
   * - 0
     - 0.76
     - 63.60
     - 62.56
     - 5.139
     - 2.064
   * - 1
     - 0.82
     - 69.33
     - 68.27
     - 5.154
     - 2.068
   * - 2
     - 0.88
     - 75.36
     - 74.30
     - 5.119
     - 2.052
   * - 3
     - 0.94
     - 80.29
     - 79.21
     - 5.103
     - 2.045
   * - 4
     - 1.00
     - 85.13
     - 84.07
     - 5.101
     - 2.046
   * - 5
     - 1.06
     - 89.62
     - 88.52
     - 5.084
     - 2.037
   * - 6
     - 1.12
     - 94.57
     - 93.47
     - 5.040
     - 2.019
   * - 7 (chosen)
     - 1.18
     - 98.68
     - 97.57
     - 5.021
     - 2.010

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
     - 2026-12-25 01:03 UTC
     - 0ddbc70
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner tt --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/tt``
   * - slow_cold
     - 2026-12-25 01:03 UTC
     - 0ddbc70
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner slow_cold --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_cold``
   * - fast_hot
     - 2026-12-25 01:04 UTC
     - 0ddbc70
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim signoff/klostrip.toml pulse --corner fast_hot --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_hot``
   * - fast_devices_slow_passives
     - 2026-12-25 01:04 UTC
     - 0ddbc70
     - 0.5
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim records/klostrip_crossings.toml pulse --corner fast_devices_slow_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/fast_devices_slow_passives``
   * - slow_devices_fast_passives
     - 2026-12-25 01:05 UTC
     - 0ddbc70
     - 0.4
     - 1
     - the extracted layout of every block, with estimated loads on the bias lines between blocks
     - ``python3 -m scripts.trim_search run -j 8`` ran ``signoff sim records/klostrip_crossings.toml pulse --corner slow_devices_fast_passives --samples 0 --at range_hi=1,0 --at trim_code=0,1,2,3,4,5,6,7 --at temp=27 --at vdd=3.3 -j 8 --out build/trim_search/slow_devices_fast_passives``
