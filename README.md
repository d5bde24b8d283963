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

RESULTS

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
