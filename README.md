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

The figures below come from one run of `.ci/run` on a clean clone on 2026-12-24 (commit ff86b04, 19.6 minutes and 143.3 CPU-minutes on 8 cores), at the unit trim code unless a row names the corner's code, with the drawn preamplifier extracted and the other blocks as schematics with estimated wire loads of 10 fF a net. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives and bipolars, 3.0 V, -20 C) and fast_hot (ff, bcs, 3.6 V, 85 C). Gain, tail, the baseline rows and the mismatch rows include 10 fixed mismatch samples at each of their corners. `signoff run signoff/klostrip.toml` ends with SIGNOFF PASS, and `signoff run signoff/preamp.toml` with SIGNOFF OPEN, its decay row being listed in `signoff/pending`.

| Row | Limit | Over corners and samples | Worst at | Status |
| --- | --- | --- | --- | --- |
| ENC, 150 pF, high range | at most 4500 e (stretch 3500) | 2289 to 2513 e | fast_hot | met |
| Gain, high range | 4.0 to 6.0 mV/fC | 4.90 to 5.25 | fast_hot, sample 7 | met |
| Gain, low range | 1.6 to 2.4 mV/fC | 1.97 to 2.11 | fast_hot, sample 7 | met |
| Peaking time, both ranges | 80 to 120 ns | 85.8 to 116.3 | slow_cold, high range | met |
| Peaking time at the corner's trim code, both ranges (own rows) | 90 to 110 ns | 98.9 to 102.3 | slow_cold, high range, code 2 | met |
| Gain at the corner's trim code against the unit code (own row) | 0.98 to 1.02 | 0.993 to 1.000 | fast_hot, code 7 | met |
| Nonlinearity, six charges | at most 1 % FS | 0.05 to 0.12 | tt, low range | met |
| Tail residual from 600 ns after the peak | at most 5 % of peak | 0.18 to 1.74 | slow_cold, low range, sample 6 | met |
| Undershoot of the tail input (own row) | at most 5 % of peak | 0.08 to 1.23 | fast_hot, high range | met |
| Held step against the shaper peak after 10 us | at most 1 % FS | 0.046 to 0.113 | slow_cold, low range | met |
| Power at typical | at most 8 mW | 7.07 to 7.14 mW | tt, high range | met |
| Largest npn13G2 Vce at 3.6 V, power-up and pulses | at most 1.5 V | 1.17 to 1.40 V | slow_cold, high range | met |
| Largest reverse Vbe at 3.6 V (own row) | at most 1.0 V | 0.65 to 0.79 V | slow_cold, low range | met |
| Largest MOS gate-source or gate-drain voltage at 3.6 V (own row) | at most 3.6 V | 3.5996 to 3.5999 V | slow_cold, high range | met |
| Loop phase margin, main and replica loop | at least 60 deg | 74.1 to 82.8 | fast_hot, low range | met |
| Channel from power-up, 75 fC, held step | 300 to 450 mV | 362 to 386 mV | slow_cold | met |
| Nonlinearity with 10 mismatch samples, both ranges (own row) | at most 1 % FS | 0.03 to 0.18 | fast_hot, low range, sample 2 | met |
| Hold error with 10 mismatch samples, both ranges (own row) | at most 1 % FS | 0.039 to 0.134 | fast_hot, high range, sample 5 | met |
| `shp` baseline, mean and 3 sigma of 10 samples (own rows) | a window for each corner and range | 0.608 to 0.989 V | fast_hot, low edge | met |
| Model against transistors, half-scale pulse peak (model) | at most 3 % | 0.02 to 0.52 % | fast_hot, high range | met |
| Baseline shift at 100 kHz, full-scale hits outside pile-up (model, stretch) | at most 1 % FS | 0.003 to 0.045 % FS | slow_cold | met |
| Preamplifier area (layout, stretch) | at most 40000 um2 | 96997 um2 | | missed, listed |

The model rows come from the sign-off's `model` bench in the same run. The model matches the transistors' half-scale peak within 0.41 percent at every corner and range. The pile-up row is the size of the mean level that the hits with no other hit in the 2 us before them find. The mean level over all hits, 1.38 to 1.95 % FS, is the rate times the area of one hit's response and is kept as a record on the model page (`doc/model.rst`), whose figures come from an earlier `make model_records` named there.

The baseline rows bound the spread of the `shp` baseline by the headroom that the second integrator and the track-and-hold leave for a full-scale pulse at each corner. The design notes give how the windows were derived. The table gives the mean and 3 sigma of the ten samples and the room from the mean to the nearer edge of the window, which is at least 1.6 times the 3 sigma at every corner and range. The table below comes from the earlier clean-clone run at commit c9813d4, before the trim. In the run above the mean minus 3 sigma reaches 0.608 V at fast_hot against the window's 0.580 V (28 mV of room), and the mean plus 3 sigma 0.989 V at slow_cold against 1.060 V (low range).

| Corner and range | Window | Mean | 3 sigma | Room to the nearer edge |
| --- | --- | --- | --- | --- |
| tt, high | 0.570 to 1.390 V | 0.798 V | 87 mV | 228 mV (low edge) |
| tt, low | 0.560 to 1.345 V | 0.799 V | 90 mV | 239 mV (low edge) |
| slow_cold, high | 0.570 to 1.105 V | 0.866 V | 81 mV | 239 mV (high edge) |
| slow_cold, low | 0.560 to 1.060 V | 0.867 V | 86 mV | 193 mV (high edge) |
| fast_hot, high | 0.580 to 1.275 V | 0.731 V | 92 mV | 151 mV (low edge) |
| fast_hot, low | 0.570 to 1.225 V | 0.732 V | 93 mV | 162 mV (low edge) |

CI took 19.6 minutes on an 8-core machine and 143.3 CPU-minutes (user plus sys of `time .ci/run`, clean clone, commit ff86b04): the spec check of `signoff/klostrip.toml` took 17.7 minutes and its two faults 0.8, and the preamplifier's configuration, the build, the Python environment and pytest the rest. That meets the budget of 30 minutes and 150 CPU-minutes, which keeps CI within its two-hour limit on a 2-core machine. The margin is 6.7 CPU-minutes, and unchanged benches took up to 30 percent more CPU time from one run to the next under load (design notes, The cost of CI). The benches whose subject is not the power-up start from the operating point (design notes, Benches that waited for the power-up), and `channel`, `vce` and `power` keep the supply ramp.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| `in` | input | Strip input, DC at one Vbe (0.65 to 0.79 V). Positive charge gives a positive pulse at `shp` and `out`. |
| `shp` | output | Shaper output, baseline near 0.8 V, full scale +750 mV (high range) or +800 mV (low range). |
| `out` | output | Track-and-hold output, drives up to 50 pF. It changes only while `strobe` is high. |
| `range_hi` | input | Gain range: vdd selects 5.0 mV/fC, 0 V selects 2.0 mV/fC. Static. About 555 k to ground. |
| `trim0`, `trim1`, `trim2` | input | Time-constant trim code c = trim0 + 2 trim1 + 4 trim2, static, CMOS levels of vdd. Every shaping time constant scales by 0.76 + 0.06 c; code 4 is the unit code. Shared by all channels of a chip. About 185 k to ground each. |
| `vtail` | input | Tail setting, an analog voltage between 0 V and vdd. |
| `strobe` | input | Low tracks, high holds. CMOS levels of vdd. About 590 k to ground. |
| `ibias` | input | Reference current, 10 uA into the pin. |
| `vdd`, `vss` | supply | 3.3 V nominal, ground. |

The top subcircuit is `channel` in `circuits/channel.spice`, with the ports `in shp out range_hi trim0 trim1 trim2 vtail strobe ibias vdd vss`.

## Operation

Set `vtail` to 0.45 times vdd. That setting was chosen at typical as the smallest worst tail residual with the shaping scaled by 0.8, 1.0 and 1.2, and it is held at every corner. After power-up the baseline settles within 0.1 percent of full scale in about 72 us at slow_cold, so wait 80 us before the first measurement, and discard the first strobe after power-up, whose pedestal differs from later ones (by 1.6 mV at slow_cold in the hold bench). After a change of `range_hi` the baseline is back within 0.1 percent of full scale by 26 us at slow_cold, so wait 30 us before the next measurement. After an overload of 1.5 pC the baseline is 55 mV (tt) to 92 mV (slow_cold) low 2 us later and recovered within 0.2 percent of full scale by 5 us. These figures come from the long runs (`make long_runs`, results in `doc/long_runs.rst`). Keep at least 150 ns from the end of a hold (the falling edge of `strobe`) to the peak of the next hit, because the track-start kick on `shp` takes that long to settle.

## Time-constant trim

Every shaping time constant of the channel is rppd times cap_cmim, and their joint spread over the specification's ranges (1.52) is wider than the 80 to 120 ns peaking window (1.50). The pins `trim0`, `trim1` and `trim2` set a static code c = trim0 + 2 trim1 + 4 trim2 that scales them together by 0.76 + 0.06 c (0.76 to 1.18), and code 4, the unit code, is the untrimmed channel, which every bench of the sign-off uses unless it names a code. The code switches segments of the preamplifier's Rf (main stage and replica, both ranges; Cf is never switched), of pair A's zero and pole and pair B's input filter in the tail stage, and of the first integrator's pole. The gain stays within 1 percent of the unit code's over all eight codes at tt (page "Trim search"). The switches are static sg13_hv_nmos devices whose gates take the pins through dividers or static inverters, so the trim draws no current from `vdd`.

Choose a chip's code from its peaking time at 27 C and 3.3 V, the code nearest 100 ns, and hold it over temperature and supply. `make trim_search` runs the pulse bench at every code at five corners of process and passives at 27 C and 3.3 V and writes the chosen codes into `records/trim_codes.csv`, and the sign-off's `trim` bench runs each corner at its code at the corner's own temperature and supply:

| Corner | Code (scale) | Peaking at the code, high / low range | Gain against the unit code |
| --- | --- | --- | --- |
| tt, 27 C, 3.3 V | 4 (1.00) | 100.2 / 99.3 ns | 1.000 |
| slow_cold, -20 C, 3.0 V | 2 (0.88) | 102.3 / 101.3 ns | 0.999 |
| fast_hot, 85 C, 3.6 V | 7 (1.18) | 100.2 / 98.9 ns | 0.993 |

These come from `signoff sim signoff/klostrip.toml trim --corner C --samples 0` at commit 7947a56, with the preamplifier extracted, against a window of 90 to 110 ns and a gain ratio of 0.98 to 1.02. At the unit code the same runs peak at 116.3 ns (slow_cold) and 87.0 ns (fast_hot) in the high range. `make crossings` runs each crossing of the ranges at the code of its process (page "Crossings").

The channel holds 9494 um2 of cap_cmim, on the signal path only: the bias decoupling and the DC filters are MOS capacitors biased well into inversion. `python3 -m scripts.mim_area` counts it from the circuits, and the tests hold it below 10000 um2.

| Block | cap_cmim |
| --- | --- |
| `preamp` | 3108 um2 (Cf of both ranges, the loop's compensation, the replica's Cf) |
| `tailcancel` | 3644 um2 (pair A's zero and pole, pair B's filter, with their trim segments) |
| `integrator` | 565 um2 |
| `integrator_se` | 69 um2 |
| `trackhold` | 2108 um2 (hold and boost capacitors) |
| `bias` | 0 um2 |
| `channel` | 9494 um2 |

## Drawn preamplifier

The preamplifier (`circuits/preamp.spice`) is drawn from the kit's PCells by `layout/preamp.py`, which places each device with its straps, wires the nets on straight Metal1 to Metal5, and writes `build/gds/preamp.gds`. The devices stand in seven rows: the eight input fingers and the replica finger (npn13G2, Nx 10) in the bottom row with their bases joined on a 2 um Metal1 bus, the feedback resistors, capacitors and range switches of both ranges directly above them, then the NMOS, the load PMOS with the trim inverters, the two output followers side by side with the smaller resistors, the replica feedback with its trim segments, and the MOS capacitors of the bias and replica lines at the top. Each trimmed Rf is a base and three folded segments at its `pfb` end, each with its switch beside it. Each row has a routing channel of Metal4 tracks above it, and nets that leave a row run on Metal5 lanes at the right edge, where the ports are labelled. The input keeps an empty track and lane beside it, to keep its coupling to `pfb` out of Cf.

![Drawn preamplifier](doc/preamp_layout.png)

```
make gds                              # build/gds/preamp.gds with the kit's KLayout
make layout-image                     # doc/preamp_layout.png
make extract                          # build/extracted/preamp.spice and its joined-finger copy for the channel
signoff run signoff/preamp.toml       # DRC, LVS, extraction, the preamplifier's rows and its layout fault
```

The layout is 280.2 um by 346.2 um, 96997 um2 (`make extract`, which prints it), which misses the 40000 um2 stretch. It grew by 545 um2 when the range inverter got its dividers (design notes, Gates at the supply's top), and by 1970 um2 with the trim network, whose inverters, folded Rf segments and switches stand beside the feedback, and the MOS capacitors that replaced the bias and replica MIM capacitors in the top row. It has zero DRC errors in the kit's KLayout deck, and LVS matches.

`signoff/preamp.toml` holds the preamplifier alone with the bias block in `benches/preamp_step.sp`, on the extracted netlist at the three corners:

| Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| Step at `pout`, high range | 0.72 to 1.07 mV/fC | 0.880 | 0.817 | 0.935 |
| Decay constant, high range | 80 to 120 ns | 98.0 | 119.7 | 78.9 (missed) |
| Decay constant, low range | 80 to 120 ns | 96.9 | 117.9 | 77.8 (missed) |

These come from the clean-clone run above. The decay row is listed in `signoff/pending`. Its band equals the joint spread of Rf and Cf over the corners, and the design notes record the analysis and three attempts (Decay constant at the process corners). On the schematic the same bench gives 0.892 mV/fC and 96.6 ns (high range) at tt.

The channel's ENC and peaking time at tt at the unit trim code, with the preamplifier extracted and on the schematic, come from `signoff sim signoff/klostrip.toml enc pulse --corner tt --samples 0 -j 2` and the same with `--schematic -j 1`, on 2026-12-24 at commit dc888e2. The extracted netlist is Magic's with the fingers of each MOS joined again (`make extract`), which gives the same figures in half the run time (design notes, run time of the extracted preamplifier).

| Figure at tt | Preamplifier extracted | Schematic |
| --- | --- | --- |
| ENC, 150 pF, high range | 2289 e | 2287 e |
| Peaking time, high range | 100.2 ns | 99.6 ns |
| Peaking time, low range | 99.3 ns | 99.0 ns |
| Gain, high range | 5.14 mV/fC | 5.19 mV/fC |
| Gain, low range | 2.06 mV/fC | 2.07 mV/fC |

The extracted and schematic figures agree within 1 percent. Against the extracted run before the trim (2290 e, 99.1 and 99.8 ns, 5.04 and 2.03 mV/fC, commit 03e4833 and earlier) the ENC is the same, the peaking times moved by +1.1 and -0.5 percent and the gains by +2.0 and +1.7 percent. The peaking times are read where the slope of `shp` crosses zero. The ENC shares of the extracted run are 2088 e from the preamplifier, 719 e from the tail stage, 480 e from the first integrator, 262 e from the bias block, 242 e from the second integrator and 102 e from the track-and-hold, and they add up in quadrature to the ENC.

The folded resistors of `circuits/preamp.spice` give the PCell's stripe length and bends, with the same model length as before. The schematic figures above come after that change, and `signoff sim signoff/klostrip.toml loop --corner tt -j 2` gives a phase margin of 77.3 deg (low range) with the closed preamplifier extracted (commit d4ccf47). The loop bench opens both loops in copies built from the schematic's sub-blocks, so its margin is a schematic figure in either run.

Note that `benches/vce_probes.inc` names the nets of the extracted preamplifier (`xdut.xpreamp.xstage_coll`), so the vce bench needs the extracted netlist. With it, `signoff sim signoff/klostrip.toml vce --corner tt -j 2` gives 1.284 V at 3.6 V (low range, commit d4ccf47). Run `make probes` after a circuit or a `layout` key changes.

## Running it

You need ngspice, KLayout with Python, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with its `venv` module, and `signoff`, the project's sign-off tool. `signoff` is installed on the design machines; it is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

On a fresh clone `make demo` and then `make test` are all the set-up you need. Every target that runs Python first builds `build/venv` from `requirements.txt` and puts it first on `PATH`, so the sign-off's post scripts and the model bench run in it too, and every target that simulates the channel first draws and extracts the preamplifier.

```
make demo          # the channel bench at typical, and build/demo/channel_tt.png of shp and out
make demo_plot     # the same, and its copy in doc/channel_tt.png for the documents
make test          # the GDS, signoff run on every configuration in signoff/, the pending list, and the pytest tests
make crossings     # each block's shortest bench at the crossings of the ranges, into doc/crossings.rst (outside CI)
make long_runs     # range change, overload recovery and a 1 ms track, into doc/long_runs.rst (outside CI)
make enc_sweep     # ENC at 0 to 200 pF at three corners, into doc/enc_sweep.rst (outside CI)
make tail_setting  # tail residual over vtail at three corners, into doc/tail_setting.rst (outside CI)
make pulse_shapes  # shp for a delta charge and the chamber current at tt, into doc/pulse_shapes.rst (outside CI)
make model_records # the model bench at every corner, the model's linearity sweep and pile-up, into doc/model.rst (outside CI)
make trim_search   # the pulse bench at every trim code at 27 C and 3.3 V, into records/trim_codes.csv and doc/trim_search.rst (outside CI; TRIM_OPTIONS="--corners tt" for fewer)
make probes        # regenerate benches/vce_probes.inc after a circuit or a layout key changes
```

`.ci/run` installs the system packages that the checks need (`make`, Python's `venv`, Debian's `iverilog`), checks the tools, and calls `make test`. Where the machine has a newer Icarus Verilog earlier on `PATH` (version 13 on the design machines), that one runs the model.

The datasheet is `doc/datasheet.rst`. It gathers the pins, the results, ENC against strip capacitance, the procedure for setting the tail pin, the pulse shapes, the range change and overload behaviour, the layout and the model's coverage.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and the row that it names must fail there:

| Fault | Configuration | Slip | Caught by |
| --- | --- | --- | --- |
| `tests/faults/hold_capacitor_decimal.patch` | `signoff/klostrip.toml` | hold capacitor drawn at a tenth of its side | `spec:function_tt` (held step 1114 mV) |
| `tests/faults/feedback_capacitor_size.patch` | `signoff/klostrip.toml` | high-range feedback capacitor sized with the low range's side, in schematic and layout, so LVS matches | `spec:function_tt` (held step 286 mV); it moves the model's decay from 101 to 155 ns and its peak by 24 % |
| `tests/faults/floating_emitter.patch` | `signoff/preamp.toml` | an input finger's emitter left off its net in the layout | `lvs` |

## Repository

| Folder | Contents |
| --- | --- |
| `circuits/` | One subcircuit a file, with the reason for each size beside the device |
| `benches/` | Plain ngspice decks, one for each bench of the sign-off configuration |
| `model/` | Real-number SystemVerilog model of the channel, one module a block, and its testbench |
| `scripts/` | Python figures that ngspice cannot compute (linearity fit, tail residual, noise shares), the model's parameter extraction and the records |
| `tests/` | pytest tests of the scripts, and of the kit's resistor noise |
| `layout/` | KLayout scripts of the drawn preamplifier and its picture |
| `crossings/`, `long_runs/`, `records/` | Configurations of the runs that stay outside CI, and their analysis |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, the records of the runs outside CI, and plots |
