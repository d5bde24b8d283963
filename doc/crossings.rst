Crossings
=========

The three corners of the sign-off (tt, slow_cold and fast_hot) hold process, passives, supply and temperature together. Each block's shortest bench was also run once at the crossings of the specification's ranges below, outside CI, so that a block which stops working between the corners is seen. The crossings are corners of ``crossings/klostrip_crossings.toml``, which includes the locked limits, adds the crossing corners and repeats the project's own rows, so that every figure is judged against the same row as in the sign-off.

The table comes from ``make crossings JOBS=2 PARALLEL=4`` started on 2026-12-24 16:58 UTC (commit dc888e2 with uncommitted changes), on the extracted layout of preamp and the schematics of the other blocks, with estimated wire loads between them. Each status is signoff's own. Mismatch is left out (``--samples 0``), so the gain and tail rows judge the nominal circuit. The vce bench runs at 3.6 V at every crossing, as its rows demand, and the power row is judged at typical only, so power has no row here and is run at each crossing's code as a record (section Time-constant trim).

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
     - 101.78 ns
     - slow_cold range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.122 mV/fC
     - slow_cold range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.055 mV/fC
     - slow_cold range_hi=0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 76.203 deg
     - slow_cold range_hi=0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.0010815 % of peak
     - slow_cold range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.82 % of peak
     - slow_cold range_hi=0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.039107 % FS
     - slow_cold range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.3981 V
     - slow_cold range_hi=0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.79367 V
     - slow_cold range_hi=0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5999 V
     - slow_cold range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 383.99 mV
     - slow_cold trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 383.99 mV
     - slow_cold trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 107.48 ns
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.3747 mV/fC
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.77 mV/fC
     - slow_cold range_hi=0 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 76.592 deg
     - slow_cold range_hi=0 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.52594 % of peak
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.52594 % of peak
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.12166 % FS
     - slow_cold range_hi=0 temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.3362 V
     - slow_cold range_hi=0 temp=85.0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.6758 V
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5997 V
     - slow_cold range_hi=1 temp=85.0 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 325.36 mV
     - slow_cold temp=85.0 trim_code=2.0
     - met on the schematic
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 325.36 mV
     - slow_cold temp=85.0 trim_code=2.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 98.91 ns
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.9776 mV/fC
     - fast_hot range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.0009 mV/fC
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 78.272 deg
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 1.0155 % of peak
     - fast_hot range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.74997 % of peak
     - fast_hot range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.073563 % FS
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.1696 V
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.65649 V
     - fast_hot range_hi=1 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5996 V
     - fast_hot range_hi=0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 372.72 mV
     - fast_hot trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 372.72 mV
     - fast_hot trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 94.46 ns
     - fast_hot range_hi=0 temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.908 mV/fC
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.3647 mV/fC
     - fast_hot range_hi=0 temp=-20.0 trim_code=7.0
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
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.30244 % of peak
     - fast_hot range_hi=0 temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.022187 % FS
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.301 V
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.77657 V
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5998 V
     - fast_hot range_hi=1 temp=-20.0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 441.3 mV
     - fast_hot temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 441.3 mV
     - fast_hot temp=-20.0 trim_code=7.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 106.82 ns
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 4.6368 mV/fC
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 1.857 mV/fC
     - fast_devices_slow_passives range_hi=0 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - deg
     -  
     - not measured
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.70702 % of peak
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.70702 % of peak
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.083212 % FS
     - fast_devices_slow_passives range_hi=0 trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.2144 V
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.65609 V
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5996 V
     - fast_devices_slow_passives range_hi=1 trim_code=2.0 vdd=3.6
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 345.46 mV
     - fast_devices_slow_passives trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 345.46 mV
     - fast_devices_slow_passives trim_code=2.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Peaking time, delta charge into 150 pF, both ranges
     - at least 80, at most 120
     - 94.46 ns
     - slow_devices_fast_passives range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, high range, 150 pF, without mismatch
     - at least 4, at most 6
     - 5.4113 mV/fC
     - slow_devices_fast_passives range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - shaper gain and peaking time
     - Gain, low range, 150 pF, without mismatch
     - at least 1.6, at most 2.4
     - 2.1699 mV/fC
     - slow_devices_fast_passives range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - preamplifier loop
     - Preamplifier loop phase margin, 150 pF, both ranges
     - at least 60
     - 78.062 deg
     - slow_devices_fast_passives range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Undershoot after the peak, 10 ns and 1 us input with 1% slow amplitude
     - at most 5
     - 0.18617 % of peak
     - slow_devices_fast_passives range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - tail-cancellation stage
     - Residual from 600 ns after the peak, 10 ns and 1 us input with 1% slow amplitude, without mismatch
     - at most 5
     - 0.22609 % of peak
     - slow_devices_fast_passives range_hi=0 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - track-and-hold
     - Held value against the shaper peak after 10 us of hold
     - at most 1
     - 0.30737 % FS
     - slow_devices_fast_passives range_hi=1 trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest collector-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1.5
     - 1.4563 V
     - slow_devices_fast_passives range_hi=1 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest reverse base-emitter voltage of any npn13G2, 3.6 V supply, power-up and full-scale pulses
     - at most 1
     - 0.78994 V
     - slow_devices_fast_passives range_hi=0 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - device limits at 3.6 V
     - Largest gate-source or gate-drain voltage of any MOS, 3.6 V supply, power-up and full-scale pulses
     - at most 3.6
     - 3.5999 V
     - slow_devices_fast_passives range_hi=1 trim_code=7.0 vdd=3.6
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 403.87 mV
     - slow_devices_fast_passives trim_code=7.0 vdd=3.0
     - met on the schematic
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - whole channel from power-up
     - Whole channel from power-up, 75 fC high range, strobe at the peak, pedestal-subtracted held step
     - at least 300, at most 450
     - 403.87 mV
     - slow_devices_fast_passives trim_code=7.0 vdd=3.0
     - met on the schematic

2 of 72 rows missed or gave no figure. The benches took 58 minutes in all.

Time-constant trim
------------------

Each crossing runs at the trim code chosen for its process and passives at 27 C and 3.3 V (``records/trim_codes.csv``, written by ``make trim_search``), held at the crossing's temperature and supply as a chip would hold it. The untrimmed peaking time is the pulse bench at the unit code 4. ENC (high range), the tail residual and the power (the larger of the two ranges) at the code are bounded by the worst unit-code value over the three sign-off corners, from the same run.

The bounds are enc 2513 e (fast_hot), tail 0.80 % of peak (slow_cold), power 8.10 mW (fast_hot).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code (scale)
     - Peaking untrimmed, high / low (ns)
     - Peaking at the code, high / low (ns)
     - Gain at the code, high / low (mV/fC)
     - ENC (e)
     - Tail residual (%)
     - Power (mW)
     - Within
   * - ss, wcs passives and bipolars, -20 C, 3.6 V
     - 2 (0.88)
     - 115.7 / 114.8
     - 101.8 / 101.0
     - 5.12 / 2.06
     - 2195
     - 0.82
     - 7.53
     - no: resid
   * - ss, wcs passives and bipolars, 85 C, 3.0 V
     - 2 (0.88)
     - 122.5 / 119.8
     - 107.5 / 105.7
     - 4.37 / 1.77
     - 3112
     - 0.53
     - 6.51
     - no: enc
   * - ff, bcs passives and bipolars, 85 C, 3.0 V
     - 7 (1.18)
     - 87.2 / 86.0
     - 100.4 / 98.9
     - 4.98 / 2.00
     - 2425
     - 0.75
     - 6.71
     - yes
   * - ff, bcs passives and bipolars, -20 C, 3.6 V
     - 7 (1.18)
     - 82.5 / 81.6
     - 95.5 / 94.5
     - 5.91 / 2.36
     - 1801
     - 0.30
     - 7.92
     - yes
   * - ff and hbt bcs, res and cap wcs, 85 C, 3.0 V
     - 2 (0.88)
     - 121.0 / 119.9
     - 106.8 / 105.8
     - 4.64 / 1.86
     - 2696
     - 0.71
     - 6.28
     - no: enc
   * - ss and hbt wcs, res and cap bcs, -20 C, 3.0 V
     - 7 (1.18)
     - 82.7 / 81.7
     - 95.6 / 94.5
     - 5.41 / 2.17
     - 1930
     - 0.23
     - 6.70
     - yes

3 of 6 crossings miss the peaking window of 80 to 120 ns or a bound at their code, or gave no figure.

Every code at tt
~~~~~~~~~~~~~~~~

From the trim search at tt (27 C, 3.3 V), whose page gives its commit.

.. list-table::
   :header-rows: 1

   * - Code
     - Scale
     - Peaking, high / low (ns)
     - Gain, high / low (mV/fC)
     - Gain against the unit code, high / low
   * - 0
     - 0.76
     - 75.2 / 74.4
     - 5.145 / 2.069
     - 1.0003 / 1.0026
   * - 1
     - 0.82
     - 81.8 / 80.9
     - 5.169 / 2.075
     - 1.0051 / 1.0054
   * - 2
     - 0.88
     - 88.7 / 87.8
     - 5.139 / 2.062
     - 0.9992 / 0.9991
   * - 3
     - 0.94
     - 94.5 / 93.5
     - 5.143 / 2.062
     - 1.0000 / 0.9990
   * - 4
     - 1.00
     - 100.2 / 99.3
     - 5.143 / 2.064
     - 1.0000 / 1.0000
   * - 5
     - 1.06
     - 105.6 / 104.6
     - 5.140 / 2.061
     - 0.9995 / 0.9986
   * - 6
     - 1.12
     - 111.4 / 110.4
     - 5.107 / 2.047
     - 0.9929 / 0.9915
   * - 7
     - 1.18
     - 116.4 / 115.3
     - 5.103 / 2.044
     - 0.9922 / 0.9903

Analysis
--------

Every crossing runs at the trim code chosen for its process and passives at 27 C and 3.3 V, and every block works there: the shaper's gain and peaking time, the tail stage, the track-and-hold, the device limits and the whole channel meet their rows at every crossing, and the preamplifier's loop at every crossing where its operating point converged. The misses are these.

Peaking time, untrimmed and at the code
   At the unit code the high range peaks at 122.5 ns at ss with wcs passives, 85 C and 3.0 V, and at 121.0 ns with ff devices and wcs passives at 85 C and 3.0 V, against the 120 ns limit, because the joint spread of rppd and cap_cmim over the crossings (1.52) is wider than the 80 to 120 ns window (1.50). At the code of their process (code 2, scale 0.88) they peak at 107.5 and 106.8 ns, and the fast end (code 7, scale 1.18) at 95.5 ns, so every crossing lies within 80 to 120 ns at its code, and within the 90 to 110 ns aim. The run's uncommitted changes were documents only. Holding the code from 27 C and 3.3 V to 85 C and 3.0 V moves the peaking time by 2.8 to 3.6 percent (103.7 to 107.5 ns and 103.9 to 106.8 ns in the high range).

Loop without an operating point
   The loop bench found no operating point in the low range at ff with bcs passives, -20 C and 3.6 V (code 7) and at ff devices with wcs passives, 85 C and 3.0 V (code 2), so those two crossings give no phase margin in the low range. The high range gives 82.5 and 81.4 degrees there, and the low range 78.2 degrees at the first crossing with gmin raised to 1e-10, which broke the operating point at fast_hot in the low range, a sign-off corner, so the bench keeps 1e-11 (design notes, Operating point at fast_hot in the low range).

ENC against the corners' bound
   The ENC at a crossing's code is bounded by the worst unit-code ENC over the three sign-off corners, 2513 e at fast_hot. At ss with wcs passives, 85 C and 3.0 V it is 3112 e at code 2 against 3101 e at the unit code, and with ff devices and wcs passives at 85 C and 3.0 V 2696 e against 2601 e (``enc`` at those crossings with ``--at trim_code=4``, same circuits). The code adds 0.4 and 3.7 percent. The rest comes from the crossing itself, where the slow passives at 85 C lower the gain (4.37 and 4.64 mV/fC at the code), so no code meets the bound there. Both are far inside the specification's 4500 e.

Tail residual against the corners' bound
   At ss with wcs passives, -20 C and 3.6 V the residual at code 2 is 0.82 percent of the peak (low range) against the bound of 0.80 percent, the slow_cold unit-code figure. At the unit code the same crossing gives 1.19 percent, so the code lowers it, and the bound is missed by the crossing's supply, not by the trim.

Closest to a limit
   The largest MOS gate voltage is 3.5999 V against 3.6 V at ss with wcs passives, -20 C, and at ss devices with bcs passives, -20 C, the replica's high-impedance node against its MOS capacitor during the supply ramp. The power at fast_hot at the unit code is 8.10 mW at 3.6 V, above the 8 mW that the power row asks at typical only.

Benches since the run
   The table's ``hold`` and ``channel`` rows come from those benches as they stood at the run's commit: ``hold`` with steps up to 20 ns and ``channel`` with fixed 2 ns steps. The benches now let the step grow to 50 ns and 20 ns to shorten CI. At tt that moved the held error by under 0.0002 % FS and the channel's held step by 0.1 percent (design notes, The cost of CI); the crossings were not run again with them.
