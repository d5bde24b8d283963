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

The figures below come from one run of `.ci/run` on a clean clone on 2026-12-25 (commit dafe328, 19.1 minutes and 131.8 CPU-minutes on 8 cores), at the unit trim code unless a row names the corner's code, with every block simulated from its extracted layout and estimated loads of 10 fF on the bias lines between the blocks. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives and bipolars, 3.0 V, -20 C) and fast_hot (ff, bcs, 3.6 V, 85 C). Gain, tail, the baseline rows and the mismatch rows include 10 fixed mismatch samples at each of their corners. `signoff run signoff/klostrip.toml` ends with SIGNOFF PASS, and `signoff run signoff/preamp.toml` with SIGNOFF OPEN, its decay row being listed in `signoff/pending`.

| Row | Limit | Over corners and samples | Worst at | Status |
| --- | --- | --- | --- | --- |
| ENC, 150 pF, high range | at most 4500 e (stretch 3500) | 2155 to 2502 e | fast_hot | met |
| Gain, high range | 4.0 to 6.0 mV/fC | 4.83 to 5.16 | slow_cold, sample 3 | met |
| Gain, low range | 1.6 to 2.4 mV/fC | 1.94 to 2.07 | fast_hot, sample 7 | met |
| Peaking time, both ranges | 80 to 120 ns | 86.5 to 115.0 | slow_cold, high range | met |
| Peaking time at the corner's trim code, both ranges (own rows) | 90 to 110 ns | 99.0 to 101.5 | fast_hot, high range, code 7 | met |
| Gain at the corner's trim code against the unit code (own row) | 0.98 to 1.02 | 0.984 to 1.006 | fast_hot, code 7 | met |
| Nonlinearity, six charges | at most 1 % FS | 0.036 to 0.164 | fast_hot, low range | met |
| Tail residual from 600 ns after the peak | at most 5 % of peak | 0.13 to 2.21 | slow_cold, low range, sample 2 | met |
| Undershoot of the tail input (own row) | at most 5 % of peak | 0.04 to 0.90 | fast_hot, high range | met |
| Held step against the shaper peak after 10 us | at most 1 % FS | 0.079 to 0.172 | fast_hot, high range | met |
| Power at typical | at most 8 mW | 7.06 to 7.13 mW | tt, high range | met |
| Largest npn13G2 Vce at 3.6 V, power-up and pulses | at most 1.5 V | 1.18 to 1.40 V | slow_cold, low range | met |
| Largest reverse Vbe at 3.6 V (own row) | at most 1.0 V | 0.66 to 0.79 V | slow_cold, low range | met |
| Largest MOS gate-source or gate-drain voltage at 3.6 V (own row) | at most 3.6 V | 3.5995 to 3.5999 V | slow_cold, high range | met |
| Loop phase margin, main and replica loop | at least 60 deg | 74.1 to 83.2 | fast_hot, low range | met |
| Channel from power-up, 75 fC, held step | 300 to 450 mV | 356 to 378 mV | slow_cold | met |
| Nonlinearity with 10 mismatch samples, both ranges (own row) | at most 1 % FS | 0.013 to 0.268 | fast_hot, low range, sample 10 | met |
| Hold error with 10 mismatch samples, both ranges (own row) | at most 1 % FS | 0.066 to 0.220 | fast_hot, high range, sample 6 | met |
| `shp` baseline, mean and 3 sigma of 10 samples (own rows) | a window for each corner and range | 0.664 to 0.964 V | fast_hot, low edge | met |
| Model against transistors, half-scale pulse peak (model) | at most 3 % | 0.02 to 0.51 % | slow_cold, high range | met |
| Baseline shift at 100 kHz, full-scale hits outside pile-up (model, stretch) | at most 1 % FS | 0.0008 to 0.038 % FS | slow_cold | met |
| Preamplifier area (layout of commit 7605807, stretch) | at most 40000 um2 | 81839 um2 | | missed, listed |

The model rows come from the sign-off's `model` bench in the same run. The model matches the transistors' half-scale peak within 0.51 percent at every corner and range. The pile-up row is the size of the mean level that the hits with no other hit in the 2 us before them find. The mean level over all hits, 1.32 to 1.89 % FS, is the rate times the area of one hit's response and is kept as a record on the model page (`doc/model.rst`, `make model_records` at commit 4814d6d, every block extracted).

The baseline rows bound the spread of the `shp` baseline by the headroom that the second integrator and the track-and-hold leave for a full-scale pulse at each corner. The design notes give how the windows were derived. The table gives the mean and 3 sigma of the ten samples and the room from the mean to the nearer edge of the window, which is at least 1.6 times the 3 sigma at every corner and range. The table below comes from the earlier clean-clone run at commit c9813d4, before the trim. In the run above the mean minus 3 sigma reaches 0.667 V at fast_hot against the window's 0.580 V in the high range (87 mV of room) and 0.664 V against 0.570 V in the low range, and the mean plus 3 sigma 0.964 V at slow_cold against 1.060 V (low range).

| Corner and range | Window | Mean | 3 sigma | Room to the nearer edge |
| --- | --- | --- | --- | --- |
| tt, high | 0.570 to 1.390 V | 0.798 V | 87 mV | 228 mV (low edge) |
| tt, low | 0.560 to 1.345 V | 0.799 V | 90 mV | 239 mV (low edge) |
| slow_cold, high | 0.570 to 1.105 V | 0.866 V | 81 mV | 239 mV (high edge) |
| slow_cold, low | 0.560 to 1.060 V | 0.867 V | 86 mV | 193 mV (high edge) |
| fast_hot, high | 0.580 to 1.275 V | 0.731 V | 92 mV | 151 mV (low edge) |
| fast_hot, low | 0.570 to 1.225 V | 0.732 V | 93 mV | 162 mV (low edge) |

CI took 19.1 minutes on an 8-core machine and 131.8 CPU-minutes (user plus sys of `time .ci/run`, clean clone, commit dafe328): the spec check of `signoff/klostrip.toml` took 16.1 minutes and its two faults 1.1, and the five block configurations, the build, the Python environment and pytest the rest. That meets the budget of 30 minutes and 150 CPU-minutes, which keeps CI within its two-hour limit on a 2-core machine. The margin is 18.2 CPU-minutes, and unchanged benches took up to 30 percent more CPU time from one run to the next under load (design notes, The cost of CI). The benches whose subject is not the power-up start from the operating point (design notes, Benches that waited for the power-up), and `channel`, `vce` and `power` keep the supply ramp.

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

Set `vtail` to 0.45 times vdd. That setting was chosen at typical on the schematics as the smallest worst tail residual with the shaping scaled by 0.8, 1.0 and 1.2, and it is held at every corner; on the drawn channel the sweep's best step is 0.475, which lowers the worst residual by 0.15 percent of the peak only (page "Setting the tail pin"). After power-up the baseline settles within 0.1 percent of full scale in about 72 us at slow_cold, so wait 80 us before the first measurement. Give one strobe after power-up and discard it before you use `shp` or `out`. After some supply ramps the sampling switch stays unboosted until that strobe, with the hold capacitor off `shp`, so `shp` reads too much gain and peaks early until then (design notes, Benches that waited for the power-up). After a change of `range_hi` the baseline is back within 0.1 percent of full scale by 26 us at slow_cold, so wait 30 us before the next measurement. After an overload of 1.5 pC the baseline is 50 mV (tt) to 73 mV (slow_cold) low 2 us later and within 0.2 percent of full scale by 5 us. These figures come from the long runs (`make long_runs` started 2026-12-25 01:06 UTC at commit 4814d6d, every block extracted, page "Long runs"), except the 72 us of settling after power-up, which was measured before the other blocks were drawn and was not run again. The track-start kick on `shp` grows with the held sample. A hit whose peak comes 150 ns after the end of the hold (the falling edge of `strobe`) of a full-scale sample still reads more than 1 percent of full scale high, so keep a hit's peak further from the end of a hold (design notes, Strobe kicks on the shaper).

## Time-constant trim

Every shaping time constant of the channel is rppd times cap_cmim, and their joint spread over the specification's ranges (1.52) is wider than the 80 to 120 ns peaking window (1.50). The pins `trim0`, `trim1` and `trim2` set a static code c = trim0 + 2 trim1 + 4 trim2 that scales them together by 0.76 + 0.06 c (0.76 to 1.18), and code 4, the unit code, is the untrimmed channel, which every bench of the sign-off uses unless it names a code. The code switches segments of the preamplifier's Rf (main stage and replica, both ranges; Cf is never switched), of pair A's zero and pole and pair B's input filter in the tail stage, and of the first integrator's pole. The gain stays within 1 percent of the unit code's over all eight codes at tt (page "Trim search"). The switches are static sg13_hv_nmos devices whose gates take the pins through dividers or static inverters, so the trim draws no current from `vdd`.

Choose a chip's code from its peaking time at 27 C and 3.3 V, the code nearest 100 ns, and hold it over temperature and supply. `make trim_search` runs the pulse bench at every code at five corners of process and passives at 27 C and 3.3 V and writes the chosen codes into `records/trim_codes.csv`, and the sign-off's `trim` bench runs each corner at its code at the corner's own temperature and supply:

| Corner | Code (scale) | Peaking at the code, high / low range | Gain against the unit code |
| --- | --- | --- | --- |
| tt, 27 C, 3.3 V | 4 (1.00) | 99.97 / 98.98 ns | 1.000 |
| slow_cold, -20 C, 3.0 V | 2 (0.88) | 100.15 / 99.04 ns | 1.006 |
| fast_hot, 85 C, 3.6 V | 7 (1.18) | 101.53 / 100.12 ns | 0.984 |

These come from the `trim` bench in the clean-clone run above (commit dafe328, every block extracted), against a window of 90 to 110 ns and a gain ratio of 0.98 to 1.02. At the unit code the same run peaks at 115.0 ns (slow_cold) and 87.8 ns (fast_hot) in the high range. `make crossings` runs each crossing of the ranges at the code of its process (page "Crossings").

The channel holds 9284 um2 of cap_cmim, on the signal path only: the bias decoupling and the DC filters are MOS capacitors biased well into inversion. `python3 -m scripts.mim_area` counts it from the circuits, and the tests hold it below 10000 um2.

| Block | cap_cmim |
| --- | --- |
| `preamp` | 3108 um2 (Cf of both ranges, the loop's compensation, the replica's Cf) |
| `tailcancel` | 3596 um2 (pair A's zero and pole, pair B's filter, with their trim segments) |
| `integrator` | 472 um2 |
| `integrator_se` | 0 um2 (the hold capacitor and the wiring on `shp` set its pole) |
| `trackhold` | 2108 um2 (hold and boost capacitors) |
| `bias` | 0 um2 |
| `channel` | 9284 um2 |

## Drawn blocks

Every block is drawn from the kit's PCells by a short KLayout script in `layout/`, on the device, strap and wiring helpers of `layout/draw.py`. Each script places its devices in rows, bottom row first, with the matched devices interleaved in the row and a routing channel of Metal4 tracks above each row, and the nets that leave a row run on Metal5 lanes at the right edge, where the ports are labelled. The script says, a line a group, which devices are matched and how. The channel's configurations simulate every block from its extracted netlist, Magic's with the fingers of each MOS joined again (`make extract`).

| Block | Script | Size | Area | Matching and placement |
| --- | --- | --- | --- | --- |
| `preamp` | `layout/preamp.py` | 258.2 x 317.0 um | 81839 um2 | eight input fingers and the replica finger in one row, the feedback of both ranges directly above, an empty track and lane beside `in` |
| `bias` | `layout/bias.py` | 230.9 x 92.2 um | 21284 um2 | NMOS reference and its mirror in 2 um units ref pn pn ref with a dummy at each end, the PMOS reference split about the cascode rail's source, each MOS capacitor beside the line it holds |
| `tailcancel` | `layout/tailcancel.py` | 252.3 x 401.2 um | 101240 um2 | each side of pair A and of pair B ABBA BAAB in its own row, the weight diodes and weight devices in common centroid about one axis with end dummies, the emitter, degeneration and load resistors interleaved, the zero's and the filter's capacitors with their trim segments side by side, outputs and weight bases on quiet lanes |
| `integrator` | `layout/integrator.py` | 149.1 x 114.7 um | 17101 um2 | input pair p n n p, source resistor, p n n p, sources and loads ABBA, each trim capacitor beside its switch, a free track between the outputs |
| `integrator_se` | `layout/integrator.py` | 163.7 x 118.6 um | 19411 um2 | input pair as above, sources and mirror in 8 and 16 um units ABBA BAAB with end dummies |
| `trackhold` | `layout/trackhold.py` | 238.7 x 145.2 um | 34657 um2 | the hold capacitor with the sampling switch at its edge and the follower's gate beside it, `held` on the top plate and two short stubs between vss shields, the boost capacitor and its switches a row away |

Every block has zero DRC errors in the kit's KLayout deck, and LVS matches (`signoff run signoff/NAME.toml`). The pictures are `doc/NAME_layout.png`.

![Drawn preamplifier](doc/preamp_layout.png)

```
make gds                              # build/gds/NAME.gds of every block with the kit's KLayout
make layout-image                     # doc/NAME_layout.png of every drawn cell
make extract                          # build/extracted/NAME.spice and its joined-finger copy for the channel
signoff run signoff/NAME.toml         # DRC, LVS, extraction, the block's own rows and its layout fault
```

Each block's own configuration judges it alone, on its extracted netlist, with a row from its own short bench (clean-clone run above):

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- | --- |
| `signoff/preamp.toml` | Step at `pout`, high range | 0.72 to 1.07 mV/fC | 0.872 | 0.810 | 0.924 |
| `signoff/preamp.toml` | Decay constant, high / low range | 80 to 120 ns | 98.7 / 97.2 | 120.4 / 118.3 (high missed) | 79.6 / 78.1 (missed) |
| `signoff/bias.toml` | Unit NMOS / PMOS current | 9 to 11 uA | 10.24 / 10.13 | 10.50 / 10.07 | 10.02 / 10.17 |
| `signoff/tailcancel.toml` | DC gain from `pout` to the outputs | 0.88 to 1.32 | 1.068 | 1.120 | 1.017 |
| `signoff/integrator.toml` | First integrator's DC gain | 1.29 to 1.92 | 1.561 | 1.568 | 1.541 |
| `signoff/integrator.toml` | Second integrator's `shp` baseline | 0.58 to 1.06 V | 0.806 | 0.873 | 0.740 |
| `signoff/trackhold.toml` | Pedestal change from baseline to full scale | -0.3 to 0.3 % FS | 0.175 | 0.159 | 0.142 |

The decay row is listed in `signoff/pending`. In the clean-clone run of commit 41ca38f, with the capacitors redrawn for LU.b, the decay figures agree with the table, but the low-range run at fast_hot finds no operating point, and `signoff/pending` gives the figure that a 10 pS shunt in the bench gave there. Its band equals the joint spread of Rf and Cf over the corners, and the design notes record the analysis and three attempts (Decay constant at the process corners). The packed layout moved slow_cold's high-range decay from 119.7 to 120.4 ns. Each configuration's reasons for its band stand beside its row. The tail stage's configuration also plants a layout fault, an emitter resistor's head left off its net (`tests/faults/floating_tail_resistor.patch`), which LVS catches.

The preamplifier's rows are packed at the closest spacing that the kit's deck takes, and it takes 81839 um2 against the 40000 um2 stretch row. Its routing channels and lanes take about 40 percent of the block (design notes, Area).

The channel's figures at tt at the unit trim code, with every block extracted and on the schematics, come from `signoff sim signoff/klostrip.toml enc pulse tail hold trim channel --corner tt -j 2` and the same with `--schematic`, on 2026-12-25 at commit 4814d6d. The tail row carries its 10 mismatch samples, the others none.

| Figure at tt | Every block extracted | Schematics |
| --- | --- | --- |
| ENC, 150 pF, high range | 2274 e | 2297 e |
| Peaking time, high / low range | 99.97 / 98.98 ns | 91.65 / 91.05 ns |
| Gain, high / low range | 5.050 / 2.023 mV/fC | 5.277 / 2.109 mV/fC |
| Tail residual, worst of 10 samples in both ranges | 1.22 % of peak | 0.91 % of peak |
| Held step against the shaper peak, high / low range | 0.083 / 0.079 % FS | 0.045 / 0.043 % FS |
| Channel from power-up, 75 fC, held step | 378.5 mV | 391.3 mV |
| `trim` bench at code 4: peaking, high / low range, and gain against the unit code | 99.97 / 98.98 ns, 1.000 | 91.65 / 91.05 ns, 1.000 |

The schematics are no longer the reference for timing: the shaper's capacitors were cut to pay for the drawn wiring, whose poles moved the peaking time by 7 percent (design notes, Peaking time with every block drawn), so the schematic channel now peaks 8 percent early and reads 4 percent more gain. The held step's error nearly doubles on the drawn track-and-hold, through the wiring of its hold node and boost path, and stays far inside the 1 percent row. The ENC shares at tt and 150 pF are 2083 e from the preamplifier, 695 e from the tail stage, 470 e from the first integrator, 255 e from the bias block, 239 e from the second integrator and 101 e from the track-and-hold (`make enc_sweep` at commit 4814d6d, every block extracted, page "ENC against strip capacitance").

Note that `benches/vce_probes.inc` names the nets of the extracted netlists (`xdut.xpreamp.xstage_coll`), so the vce bench needs them. Run `make probes` after a circuit or a `layout` key changes.

## Running it

You need ngspice, KLayout with Python, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with its `venv` module, and `signoff`, the project's sign-off tool. `signoff` is installed on the design machines; it is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

On a fresh clone `make demo` and then `make test` are all the set-up you need. Every target that runs Python first builds `build/venv` from `requirements.txt` and puts it first on `PATH`, so the sign-off's post scripts and the model bench run in it too, and every target that simulates the channel first draws and extracts every block.

```
make demo          # the channel bench at typical, and build/demo/channel_tt.png of shp and out
make demo_plot     # the same, and its copy in doc/channel_tt.png for the documents
make test          # the GDS, signoff run on every configuration in signoff/, the pending list, and the pytest tests
make crossings     # each block's shortest bench at the crossings of the ranges, into the tables of doc/crossings.rst (outside CI)
make long_runs     # range change, overload recovery and a 1 ms track, into the tables and plots of doc/long_runs.rst (outside CI)
make enc_sweep     # ENC at 0 to 200 pF at three corners, into the tables and plot of doc/enc_sweep.rst (outside CI)
make tail_setting  # tail residual over vtail at three corners, into the tables and plot of doc/tail_setting.rst (outside CI)
make pulse_shapes  # shp for a delta charge and the chamber current at tt, into the tables and plot of doc/pulse_shapes.rst (outside CI)
make model_records # the model bench at every corner, the model's linearity sweep and pile-up, into the tables and plot of doc/model.rst (outside CI)
make trim_search   # the pulse bench at every trim code at 27 C and 3.3 V, into records/trim_codes.csv and the tables of doc/trim_search.rst (outside CI; TRIM_OPTIONS="--corners tt" for fewer)
make probes        # regenerate benches/vce_probes.inc after a circuit or a layout key changes
```

The record targets write only their tables and plots. Each table file under `doc/tables/` names the script that generated it and the runs it read, and the page that includes it is written by hand and gives the method and the reading. The record runs' configurations are in `records/`.

`.ci/run` installs the system packages that the checks need (`make`, Python's `venv`, Debian's `iverilog`), checks the tools, and calls `make test`. Where the machine has a newer Icarus Verilog earlier on `PATH` (version 13 on the design machines), that one runs the model.

The datasheet is `doc/datasheet.rst`. It gathers the pins, the results, ENC against strip capacitance, the procedure for setting the tail pin, the pulse shapes, the range change and overload behaviour, the layout and the model's coverage.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and the row that it names must fail there:

| Fault | Configuration | Slip | Caught by |
| --- | --- | --- | --- |
| `tests/faults/hold_capacitor_decimal.patch` | `signoff/klostrip.toml` | hold capacitor drawn at a tenth of its side, in schematic and layout | `spec:function_tt` (held step 1550 mV) |
| `tests/faults/feedback_capacitor_size.patch` | `signoff/klostrip.toml` | high-range feedback capacitor sized with the low range's side, in schematic and layout, so LVS matches | `spec:function_tt` (held step 285 mV) |
| `tests/faults/floating_emitter.patch` | `signoff/preamp.toml` | an input finger's emitter left off its net in the layout | `lvs` |
| `tests/faults/floating_tail_resistor.patch` | `signoff/tailcancel.toml` | the tail end of pair A's emitter resistor on the `pref` side left off its net in the layout | `lvs` |

## Repository

| Folder | Contents |
| --- | --- |
| `circuits/` | One subcircuit a file, with the reason for each size beside the device |
| `benches/` | Plain ngspice decks, one for each bench of the sign-off configuration |
| `model/` | Real-number SystemVerilog model of the channel, one module a block, and its testbench |
| `scripts/` | Python figures that ngspice cannot compute (linearity fit, tail residual, noise shares), the model's parameter extraction and the records |
| `tests/` | pytest tests of the scripts, and of the kit's resistor noise |
| `layout/` | KLayout scripts of the drawn blocks, their shared helpers and the picture script |
| `records/` | Configurations of the runs that stay outside CI, and the trim codes |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, the pages of the runs outside CI with their generated tables under `doc/tables/`, and plots |
