Crossings
=========

The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature together. Each block's shortest bench was also run once at the crossings of the specification's ranges below, outside CI, so that a block which stops working between the corners is seen. The crossings are corners of ``crossings/klostrip_crossings.toml``, which includes the locked limits, adds the crossing corners and repeats the project's own rows, so that every figure is judged against the same row as in the sign-off.

The table comes from ``make crossings JOBS=2`` started on 2026-12-23 13:48 UTC (commit 9974cc8), on the none, schematic netlists with estimated wire loads. Each status is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, and power is judged at typical only, so it is not run here.

To rerun all of it, use ``make crossings`` (``JOBS=2`` by default). To rewrite this page from the runs under ``build/crossings``, use ``python3 -m scripts.crossings --write-only``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Block
     - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 114.8 ns
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.1335 mV/fC
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.0543 mV/fC
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 75.667 deg
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.13249 % of peak
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 1.449 % of peak
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.059413 % FS
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.5394 V
     - slow_cold range_hi=1 vdd=3.6
     - missed on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.078294 V
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6932 V
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 375.96 mV
     - slow_cold vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 375.96 mV
     - slow_cold vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 122.04 ns
     - slow_cold range_hi=1 temp=85.0
     - missed on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.4077 mV/fC
     - slow_cold range_hi=1 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.8078 mV/fC
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 73.866 deg
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.66705 % of peak
     - slow_cold range_hi=1 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.68797 % of peak
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.18139 % FS
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.296 V
     - slow_cold range_hi=0 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.088456 V
     - slow_cold range_hi=0 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.684 V
     - slow_cold range_hi=1 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 314.03 mV
     - slow_cold temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 314.03 mV
     - slow_cold temp=85.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 85.35 ns
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.9246 mV/fC
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.979 mV/fC
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 69.435 deg
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.57847 % of peak
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.36465 % of peak
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.08864 % FS
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2211 V
     - fast_hot range_hi=1 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.11653 V
     - fast_hot range_hi=1 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6787 V
     - fast_hot range_hi=0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 358.24 mV
     - fast_hot vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 358.24 mV
     - fast_hot vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 81.31 ns
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.7175 mV/fC
     - fast_hot range_hi=1 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.2869 mV/fC
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - deg
     -  
     - not measured
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0 % of peak
     - fast_hot range_hi=1 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.67763 % of peak
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.025787 % FS
     - fast_hot range_hi=1 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.4266 V
     - fast_hot range_hi=0 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.12633 V
     - fast_hot range_hi=1 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6864 V
     - fast_hot range_hi=1 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 405.64 mV
     - fast_hot temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 405.64 mV
     - fast_hot temp=-20.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 119.03 ns
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.6321 mV/fC
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.8495 mV/fC
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 72.079 deg
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.5457 % of peak
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.78273 % of peak
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.11814 % FS
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2389 V
     - fast_devices_slow_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.12874 V
     - fast_devices_slow_passives range_hi=1 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6733 V
     - fast_devices_slow_passives range_hi=1 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 332.04 mV
     - fast_devices_slow_passives vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 332.04 mV
     - fast_devices_slow_passives vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 80.53 ns
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.5342 mV/fC
     - slow_devices_fast_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.2184 mV/fC
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 73.37 deg
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.29595 % of peak
     - slow_devices_fast_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.55567 % of peak
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.1114 % FS
     - slow_devices_fast_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.5381 V
     - slow_devices_fast_passives range_hi=0 vdd=3.6
     - missed on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.079814 V
     - slow_devices_fast_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6944 V
     - slow_devices_fast_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 392.15 mV
     - slow_devices_fast_passives vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 392.15 mV
     - slow_devices_fast_passives vdd=3.0
     - met on the schematic

4 of 72 rows missed or gave no figure. The benches took 40 minutes in all.

Analysis
--------

Every block works at every crossing, and the track-and-hold, the tail stage and the whole channel meet their rows there. The misses are these.

Peaking time at slow and hot
   At ss with wcs passives, 85 C and 3.0 V the high range peaks at 122.0 ns against the 120 ns limit (117.95 ns in the low range). Every shaping constant is rppd times cap_cmim, and their joint spread over the crossings is a ratio of 1.52 against the 1.50 of the 80 to 120 ns window, so no centring passes at every crossing. Here the wcs passives (1.10 times the resistance of typical, 1.10 times the capacitance) meet rppd's positive temperature coefficient of 170 ppm/K at 85 C and the slower ss devices. The fast end sits at 80.5 ns (fast passives with slow devices at -20 C) and 81.3 ns (ff at -20 C), so moving the centre down by 2 ns would close this crossing only by opening those. A time-constant trim is the mode that would close it. The miss is listed in ``signoff/pending``.

Largest Vce at slow_cold
   The ``vce`` row misses at ss with wcs passives and -20 C with a 3.6 V supply (1.539 V, the same run as the slow_cold corner) and at ss with bcs passives and wcs bipolars at -20 C (1.538 V). Both come from the tail stage's weight pair during the power-up, which the sign-off already lists. This is a miss of the tail stage, and it is reported here only.

Loop bench at ff and -20 C in the low range
   The ``loop`` bench printed a phase margin of 72.8 deg, but its ringing check divides by the step response 400 ns after the step, which has crossed zero (-0.55 mV) at this crossing, so ngspice could not take the logarithm and the run gave no value. The high range gives 80.2 deg and no ringing. The loop itself is stable here. The bench's ringing check must cope with a response that has already settled through zero before this crossing counts as met.
