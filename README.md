# Klostrip

Klostrip is a readout channel for cathode strip chambers, delivered as analog IP for a multi-channel detector readout chip on IHP SG13G2. It runs from one 3.3 V supply (3.0 to 3.6 V) over -20 to 85 C. A positive strip charge on up to 150 pF gives a semigaussian pulse of 100 ns peaking at `shp` and a held sample of its peak at `out`. Two gain ranges (5.0 and 2.0 mV/fC) are selected by a pin, and the slow ion tail of the chamber signal is removed by a weighted subtraction of two emitter-coupled npn13G2 pairs, tuned by one analog pin.

```
          range_hi                        vtail                                      strobe
             |                              |                                           |
 in --+--[ preamp              ]--pout--[ tailcancel          ]--[ integrator ]--[ integrator_se ]--shp--[ trackhold            ]-- out
      |  [ npn13G2 CE, cascode ]        [ pair A - w * pair B ]                                         [ bootstrapped switch, ]  50 pF
    Cd   [ PMOS load, Cf Rf by ]--pref--[ reference inputs    ]                                         [ 2 pF hold, follower  ]
  150 pF [ range, replica      ]
                      ibias --[ bias: mirrors and cascode rail for every block ]
```

## Results

Every figure below comes from one run of `signoff run signoff/klostrip.toml` on 2026-12-23 (commit "Hold the tail stage's outputs during power-up ..."), on the schematic with estimated wire loads of 10 fF a net. No layout has been extracted yet. The vce row and the rows of the project's own on mismatch come instead from `signoff sim` runs of single benches on the schematic on 2026-12-23 (commits "Start the tail stage's weight path with pair A ..." to "Put the first integrator's sources back ..."), and the baseline rows at slow_cold and fast_hot were not run on the pulse bench yet. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives and bipolars, 3.0 V, -20 C) and fast_hot (ff, bcs, 3.6 V, 85 C); gain and tail rows include 10 mismatch samples at each corner.

| Row | Limit | Typical | Worst | Worst at | Status |
| --- | --- | --- | --- | --- | --- |
| ENC, 150 pF, high range | at most 4500 e (stretch 3500) | 2298 e | 2534 e | fast_hot | met |
| Gain, high range | 4.0 to 6.0 mV/fC | 4.99 to 5.17 | 4.84 | fast_hot, sample | met |
| Gain, low range | 1.6 to 2.4 mV/fC | 2.00 to 2.07 | 1.94 | fast_hot, sample | met |
| Peaking time, both ranges | 80 to 120 ns | 98.0 to 98.9 | 114.9 | slow_cold, high range | met |
| Nonlinearity, six charges | at most 1 % FS | 0.23 | 0.62 | fast_hot, low range | met |
| Tail residual from 600 ns after the peak | at most 5 % of peak | 1.28 | 2.11 | slow_cold, low range, sample | met |
| Undershoot of the tail input (own row) | at most 5 % of peak | 0 | 0.40 | fast_hot, high range | met |
| Held step against the shaper peak after 10 us | at most 1 % FS | 0.085 | 0.160 | slow_cold, low range | met |
| Power at typical | at most 8 mW | 7.11 mW | 7.11 mW | tt, high range | met |
| Largest npn13G2 Vce at 3.6 V, power-up and pulses | at most 1.5 V | 1.31 V | 1.43 V | slow_cold, high range | met (single-bench run, see below) |
| Nonlinearity with 10 mismatch samples, low range (own row) | at most 1 % FS | | 2.00 | fast_hot, sample | missed, listed in `signoff/pending` |
| Hold error with 10 mismatch samples, low range (own row) | at most 1 % FS | | 0.30 | slow_cold, sample | met |
| `shp` baseline, mean and 3 sigma of 10 samples, within the headroom window (own rows) | window of each corner and range | 0.70 to 0.92 V | | fast_hot, low range | missed by estimate, listed |
| Loop phase margin, main and replica loop | at least 60 deg | 73.0 | 69.5 | fast_hot, low range | met |
| Channel from power-up, 75 fC, held step | 300 to 450 mV | 382 mV | 361 mV | fast_hot | met |
| Model against transistors | at most 3 % | | | | not built, listed |

The ENC is the integrated output noise of `.noise` divided by the gain per electron, with the track-and-hold in track. ngspice's devices are silent in transient, so the held value carries no noise, and the kT/C noise of the 2 pF hold capacitor (about 45 uV) is an estimate that is not in these figures.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| `in` | input | Strip input, DC at one Vbe (0.65 to 0.79 V). Positive charge gives a positive pulse at `shp` and `out`. |
| `shp` | output | Shaper output, baseline near 0.8 V, full scale +750 mV (high range) or +800 mV (low range). |
| `out` | output | Track-and-hold output, drives up to 50 pF. It changes only while `strobe` is high. |
| `range_hi` | input | Gain range: vdd selects 5.0 mV/fC, 0 V selects 2.0 mV/fC. Static. |
| `vtail` | input | Tail setting, an analog voltage between 0 V and vdd. |
| `strobe` | input | Low tracks, high holds. CMOS levels of vdd. |
| `ibias` | input | Reference current, 10 uA into the pin. |
| `vdd`, `vss` | supply | 3.3 V nominal, ground. |

The top subcircuit is `channel` in `circuits/channel.spice`, with the ports `in shp out range_hi vtail strobe ibias vdd vss`.

## Operation

Set `vtail` to 0.45 times vdd. That setting was chosen at typical as the smallest worst tail residual with the shaping scaled by 0.8, 1.0 and 1.2, and it is held at every corner. After power-up the baseline settles within 0.1 percent of full scale in about 72 us at slow_cold, so wait 80 us before the first measurement, and discard the first strobe after power-up, whose pedestal differs from later ones (by 1.6 mV at slow_cold in the hold bench). The time to settle after a change of `range_hi` has not been measured yet.

## Running it

You need ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `signoff` is installed on the design machines; it is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

```
make demo    # the channel bench at typical, and doc/channel_tt.png of shp and out
make test    # signoff run on signoff/klostrip.toml, the pending list, and the pytest tests
```

`.ci/run` installs what the checks need and calls `make test`.

## Repository

| Folder | Contents |
| --- | --- |
| `circuits/` | One subcircuit a file, with the reason for each size beside the device |
| `benches/` | Plain ngspice decks, one for each bench of the sign-off configuration |
| `scripts/` | Python figures that ngspice cannot compute (linearity fit, tail residual, noise shares) |
| `tests/` | pytest tests of the scripts, and of the kit's resistor noise |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, design notes and plots |
