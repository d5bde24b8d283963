Crossings
=========

The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature together. Each block's shortest bench was also run once at the crossings of the specification's ranges below, outside CI, so that a block which stops working between the corners is seen. The crossings are corners of ``crossings/klostrip_crossings.toml``, which includes the locked limits, adds the crossing corners and repeats the project's own rows, so that every figure is judged against the same row as in the sign-off.

The table comes from ``make crossings JOBS=2`` started on 2026-12-23 16:01 UTC (commit dee899f), on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them. Each status is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, and power is judged at typical only, so it is not run here.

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
     - 115.13 ns
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.0937 mV/fC
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.047 mV/fC
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 75.707 deg
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.17767 % of peak
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 1.3494 % of peak
     - slow_cold range_hi=0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.05404 % FS
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.4246 V
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.79783 V
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6972 V
     - slow_cold range_hi=1 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 371.74 mV
     - slow_cold vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 371.74 mV
     - slow_cold vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 122.08 ns
     - slow_cold range_hi=1 temp=85.0
     - missed on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.3714 mV/fC
     - slow_cold range_hi=1 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.79 mV/fC
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 73.826 deg
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 1.0467 % of peak
     - slow_cold range_hi=1 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 1.0467 % of peak
     - slow_cold range_hi=1 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.17121 % FS
     - slow_cold range_hi=0 temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.3229 V
     - slow_cold range_hi=0 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.67772 V
     - slow_cold range_hi=1 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6843 V
     - slow_cold range_hi=1 temp=85.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 310.47 mV
     - slow_cold temp=85.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 310.47 mV
     - slow_cold temp=85.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 85.96 ns
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.8409 mV/fC
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.9563 mV/fC
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 69.388 deg
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 1.2418 % of peak
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.59345 % of peak
     - fast_hot range_hi=1 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.088362 % FS
     - fast_hot range_hi=0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2038 V
     - fast_hot range_hi=0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.65986 V
     - fast_hot range_hi=0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6779 V
     - fast_hot range_hi=0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 353.63 mV
     - fast_hot vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 353.63 mV
     - fast_hot vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 80.19 ns
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.6664 mV/fC
     - fast_hot range_hi=1 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.277 mV/fC
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 71.349 deg
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.09532 % of peak
     - fast_hot range_hi=1 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.5719 % of peak
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.031488 % FS
     - fast_hot range_hi=0 temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2635 V
     - fast_hot range_hi=0 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.78162 V
     - fast_hot range_hi=0 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6867 V
     - fast_hot range_hi=1 temp=-20.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 403.98 mV
     - fast_hot temp=-20.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 403.98 mV
     - fast_hot temp=-20.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 120.64 ns
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - missed on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.5613 mV/fC
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.8318 mV/fC
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 72.031 deg
     - fast_devices_slow_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.97614 % of peak
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.97614 % of peak
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.11696 % FS
     - fast_devices_slow_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2288 V
     - fast_devices_slow_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.65725 V
     - fast_devices_slow_passives range_hi=1 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6748 V
     - fast_devices_slow_passives range_hi=1 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 325.56 mV
     - fast_devices_slow_passives vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 325.56 mV
     - fast_devices_slow_passives vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 81.61 ns
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.4958 mV/fC
     - slow_devices_fast_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.2136 mV/fC
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 73.441 deg
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.42243 % of peak
     - slow_devices_fast_passives range_hi=1 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.4698 % of peak
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.10049 % FS
     - slow_devices_fast_passives range_hi=0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.3984 V
     - slow_devices_fast_passives range_hi=1 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.79449 V
     - slow_devices_fast_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.7
     - 3.6947 V
     - slow_devices_fast_passives range_hi=0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 391.61 mV
     - slow_devices_fast_passives vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 391.61 mV
     - slow_devices_fast_passives vdd=3.0
     - met on the schematic

2 of 72 rows missed or gave no figure. The benches took 62 minutes in all.

Analysis
--------

Every block works at every crossing, and the preamplifier's loop, the tail stage, the track-and-hold, the device limits and the whole channel meet their rows there. The misses are these.

Peaking time with slow passives at 85 C
   At ss with wcs passives, 85 C and 3.0 V the high range peaks at 122.1 ns, and with ff devices, wcs passives and bcs bipolars at 85 C and 3.0 V at 120.6 ns, against the 120 ns limit. Every shaping constant is rppd times cap_cmim, and their joint spread over the crossings is a ratio of 1.52 against the 1.50 of the 80 to 120 ns window, so no centring passes at every crossing. Here the wcs passives (1.10 times the resistance and the capacitance of typical) meet rppd's positive temperature coefficient of 170 ppm/K at 85 C. The fast end sits at 80.2 ns (ff at -20 C and 3.6 V) and 81.6 ns (bcs passives with slow devices at -20 C), so moving the centre down would close these crossings only by opening those. A time-constant trim is the mode that would close it. The miss is listed in ``signoff/pending``.

Closest to a limit
   The largest MOS gate voltage is 3.697 V against 3.7 V at ss with wcs passives, -20 C and 3.6 V, the same run as the slow_cold corner, and the bootstrapped switch sets it. The whole channel's held step falls to 310 mV against at least 300 mV at ss with wcs passives, 85 C and 3.0 V, where the gain is 4.37 mV/fC against at least 4.0.
