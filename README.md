# Aalspur

Aalspur is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It takes a
32-bit word at 78.125 MHz and drives a 24-inch FR4 board trace through a 3 mA push-pull H-bridge
with transition-timed pre-emphasis of 0 to 3 mA, a 100 Ω back-termination and a common-mode loop.
The bring-up logic powers the lane up, trains its duty-cycle corrector on a StrongARM detector,
loads the channel's pre-emphasis preset and sends PRBS7. Correction of the duty to within the
duty row's 12 ps is shown with a 46 % clock only: with a 50 % clock the trained code leaves ck 11
to 14 ps short of half a period (the `dcc` bench's 50 % code table, schematic, 4 clock periods a
code, one run at each corner on commit e8f6e49; datasheet, section 6, Results). A peak-distortion
link model, fed with block responses taken on transistors at each corner, chooses the presets and
predicts the eye.
The whole data and clock path is transistor netlists on the kit, and the output stage is drawn:
every bench that holds it simulates its extracted netlist (`layout/txdrv.py`, 51,013 µm²).
The logic goes through the kit's stock OpenROAD flow to a routed block of 344 µm by 344 µm
(`flow/run.sh`, 3,012 cells).

```
 word --> gearbox --16 b @ 156.25 MHz--> 16:1 latch-mux tree --serial--+--> replica delay --> pre-driver (P and N drives) --> main H-bridge 3 mA --+--> txp / txn
 (logic)                                      ^                       +--> early delay --d_e--+                                                     |  100 ohm rppd
                                              |                       +--> late delay ---d_l--+--> window gates --> emphasis bridge 0..3 mA ---------+  CM sense --> CMFB
 ck_in 1.25 GHz --> receiver --> DCC (5 b) --> ck / ckb --+--> last 2:1 stage                                                    bandgap V/R bias
                                     |                    +--> RC filters --> swap --> StrongARM --> cmp_out (logic: sequencer, duty search)
                                     +--> div2 --> div2 --> div2 (ck_par) --> div2 (ck_word)
```

## Results

The table gives the figures of `signoff run signoff/aalspur.toml` (and, for the output stage
alone, `signoff run signoff/txdrv.toml`) as `.ci/run` ran them on a clean clone of commit
ae758c0, at the typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
−40 °C) corners. Transistor figures are from the schematic of every block with the output stage
extracted (its layout's netlist, parallel fingers merged, every extracted capacitor kept) and
estimated wire loads elsewhere; model figures are estimates with no bits of their own. Rows
marked with two temperatures give the range over −40 °C and 125 °C at that corner's process and
supply. Boost is read on the rising and the falling transition apart, and each boost row takes
the weaker one. The datasheet (`doc/datasheet.rst`) has the full table.

| Row | Limit | Typical | Slow | Fast | Run and bits |
|---|---|---|---|---|---|
| PRBS7 errors, 24-inch channel, aggressors at worst phase | 0 | 0 | 0 | 0 | `lane`, 225 bits simulated, 162 compared |
| Far-end eye height | ≥ 35 mV at slow | 63.32 mV | 50.50 mV | 55.21 mV | `lane`, 162 bits |
| Far-end eye width at 0 V | ≥ 0.45 UI at slow | 0.588 UI | 0.572 UI | 0.553 UI | `lane`, 162 bits |
| Model eye against transistor eye | ≤ 20 % | 2.21 % | 14.87 % | 6.89 % | `lane`, model on the lane's own sequences |
| Steady pad swing, settled, two temperatures | 260 to 340 mVppd | 311.5 to 314.2 | 288.4 to 290.1 | 335.0 to 337.9 | `txdc`, 228 bits after 6 µs of waits |
| Pad common mode, two temperatures | 0.55 to 0.65 V | 0.601 | 0.572 to 0.573 | 0.627 to 0.628 | `txdc`, same bits |
| Common mode over 10 mismatch samples | 0.55 to 0.65 V | 0.597 to 0.603 | | | `txdc`, seeds 1 to 10 |
| Boost at pe_cur 0, weaker transition, two temperatures | −1 to 1 dB | −0.17 to −0.14 | −0.22 to −0.17 | −0.19 to −0.18 | `txdc`, 108 bits a setting |
| Boost at pe_cur 3, weaker transition, two temperatures | ≥ 5 dB | **4.74** to 5.26 | 5.43 to 5.50 | **3.37 to 3.43** | `txdc`, 124 bits |
| Smallest boost step, each transition | ≥ 0.5 dB | 1.44 | 1.34 | 0.87 | `txdc` |
| Smallest tail Vds over boosted bits, whole bit | ≥ 0.15 V | 0.196 | 0.155 | 0.235 | `txdc`, 124 bits at pe_cur 3 |
| Differential return loss to 1.25 GHz | ≥ 12 dB | 13.98 | 15.36 | 12.79 | `rl`, small-signal, no bits |
| The same, output stage alone, 50 Ω port | ≥ 12 dB | 15.00 | 16.35 | 13.46 | `txdrv_rl`, small-signal, no bits |
| Energy per bit at pe_cur 3 | ≤ 18 pJ/bit | 7.93 | | | `power`, 127 of 175 bits |
| Alternate bit widths after correction, 46 % clock | ≤ 12 ps | 1.8 | 4.1 | 7.4 | `duty`, 62 bits |
| The same over 8 mismatch samples | ≤ 12 ps | **2.8 to 15.2** | | | `duty`, 62 bits a sample |
| Model margin at 1e-12, voltage and time | ≥ 5 mV, ≥ 0.1 UI at slow | | **−38.6 mV, −0.150 UI** | | `model`, from block runs |
| Ideal driver at the corner's own main step, a = 1 and measured a | | −1.8 and +3.2 mV | −5.3 and −4.2 mV | +2.1 and −0.4 mV | `model` at slow, `make model-corners` at typical and fast, a = 1.050, 1.012 and 0.978 |
| Early-code delay steps, smallest and largest | 15 to 25 ps | 20.3 to 21.5 | 20.7 to 23.0 | 17.4 to 18.0 | `delays`, block runs (`model` at slow reads 23.0) |
| CMFB phase margin with the 24-inch line | ≥ 45° | 49.5 to 69.9 | 47.6 to 74.4 | 55.4 to 68.6 | `cmfb_loop`, small-signal |
| CMFB loop error, two temperatures | −5 to 5 mV | −0.07 to 0.47 | 2.97 to 3.84 | −3.67 to −2.34 | `cmfb_loop`, operating point |
| DCC residual at the best code of a sweep, not the trained code, 40 to 60 %, worse of two temperatures | ≤ 10 ps | 6.03 | 6.69 | 6.58 | `dcc`, 4 periods a code |
| Logic bench failures, time-out flagged, unknown outputs | 0, 1, 0 | 0 of 44, 1, 0 | | | `logic`, RTL on Icarus |
| Logic routed: route and antenna violations | 0, 0 | 0, 0 | | | `flow`, stock OpenROAD flow |
| Logic routed: worst setup and hold slack, 5 % derate | ≥ 0 ns | | 1.215, 0.539 ns | 2.441, 0.165 ns | `flow`, slow and fast Liberty, one nominal extraction |
| PRBS7 errors at 3 Gb/s (stretch) | 0 | 0 | | | `lane3g`, 225 bits simulated, 162 compared |

Figures in bold miss their limit and stand in `signoff/pending` with their causes and the
records of the attempts on them, and 39 of the lane's 43 rows are met. The verdict of this run
is `SIGNOFF OPEN` for the lane and `SIGNOFF PASS` for the output stage. The lane's far-end eye at
the slow corner is shown below (`lane` bench, output stage extracted, 162 bits).

![Far-end eye at the slow corner](doc/img/eye_slow.png)

The model's margin scan at the slow corner (the `model` bench of the same run, from block runs
with the output stage extracted, with the committed preset's edge terms and the serialiser's edge
timing) and the duty search of the RTL on Icarus around the detector model at a 46 % clock are
shown below.

![Model margin scan at the slow corner](doc/img/margin_slow.png)

![Duty search training trace](doc/img/training_trace.png)

The channel's differential insertion loss and the far-end crosstalk of both aggressors come
from the channel generator (`make channel-plot`).

![Channel loss and crosstalk](doc/img/channel_loss.png)

The output stage is the lane's one drawn block (`layout/txdrv.py`, 177 µm by 289 µm, 51,013 µm²
by signoff's figure): common-centroid tail arrays with guard rings above and below, the switches
either side of the axis and the pads' bus on TopMetal1 across the middle (`make layout-plot`).
Its own configuration, `signoff/txdrv.toml`, passes the kit's DRC deck, LVS (Magic and Netgen)
and extraction, its single row (differential return loss of txdrv alone, at least 12 dB up to
1.25 GHz, 200 fF pads) on the extracted netlist at every corner and both temperature ends, and
catches its planted layout fault (the sense tap tied to one pad) by LVS. Its bench `txdrv_rl`
drives the stage from bench sources and uses each pad's 50 Ω load to VDD/2 as the measurement
port's reference.

![Output stage layout](doc/img/layout_txdrv.png)

## Use

The lane needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout (with the kit's PCells), Magic and Netgen, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts
under `$FLOW_HOME` (platform ihp-sg13g2), Python 3.11 and make. It also needs `signoff`, the project's sign-off command,
which runs the benches at the locked corners and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed
in `signoff/pending`.

Both commands set up the Python environment in `build/venv` (pinned in `requirements.txt`,
cocotb among them) on first use, and build the output stage's GDS and its extracted netlist
(`make layout`: KLayout runs `layout/txdrv.py`, then `signoff extract` and `aalspur.netlist`).

```
make lane     # lane at the typical corner, far-end eye in build/lane/eye_typical.png
make check    # tests, then signoff run on every configuration, as CI runs them
```

`make lane` prints the lane's figures and writes its eye even when a row of the lane bench is
missed, and says so. It runs the lane bench's block decks on every core and the lane transient on
one. On a fresh clone of commit d8d5b5a it took 12 minutes on 8 cores, set-up included, with
nothing else running (0 errors, 63.32 mV and 0.588 UI at typical, eye written).

In `make check` every bench process, and every further deck or flow thread that it starts, holds
one core of a pool of `nproc` lock files (`build/cores`), so signoff runs `nproc` benches side by
side and a bench whose neighbours have finished runs its decks on the cores that they left. The
flow takes up to four threads (`FLOW_CORES`). The whole of `.ci/run` on a clean clone of commit
ae758c0 took 31 minutes on 8 cores (set-up, layout and pytest about 3 minutes, then signoff's
lane rows 1,477 s and planted faults 185 s as it reports them, and the output stage's
configuration about 1 minute). A sampler of its processes every 5 s saw at most 8 ngspice runs
at once, and at most 4 while the flow ran on its four threads. Its bench runs add up to 10,787
CPU seconds, as the table below gives them (each bench's own `bench_cpu_s`, its Python and its
simulators, summed over its runs). An earlier clean-clone run on 8155593, whose code differs only
in the pre-driver deck's runner, took 25 minutes and 8,438 s for the same benches (its pre-driver
deck runs not counted), and a later one on d8d5b5a, which adds these documents and the eye
titles, took 29 minutes and 9,869 s, both with identical row figures, so the CPU of equal work
moves by about a quarter from run to run. At about 10,800 s a 2-core machine would take about
100 minutes, an estimate that was not run. The lane transient took 2.27, 1.71 and 2.34 CPU
seconds a bit at typical, slow and fast in the ae758c0 run (225 bits a corner).

| Bench | Runs | CPU (s) |
|---|---|---|
| `lane` | 3 | 2,681 |
| `txdc` | 16 | 2,222 |
| `duty` | 11 | 1,643 |
| `dcc` | 6 | 1,229 |
| `flow` (four threads) | 1 | 844 |
| `lane3g` | 1 | 523 |
| `power` | 1 | 427 |
| `model` | 1 | 386 |
| `dcc_balance` | 4 | 106 |
| `predrv` | 6 | 78 |
| `delays` | 3 | 73 |
| `cmfb_loop` | 6 | 62 |
| `rl` | 6 | 20 |
| `logic` | 1 | 17 |
| Planted fault `bias_early_leg` (`model` at slow) | 1 | 369 |
| Planted fault `predrv_pulldown` (`predrv`) | 6 | 89 |
| Planted fault `logic_truncated_mean` (`logic`) | 1 | 18 |
| All | 74 | 10,787 |

Longer runs are make targets whose results are recorded in `doc/`: `make presets` (block runs at
three corners and the preset package), `make model-corners` (the model bench at typical and fast,
for the ideal-driver bound and the ratio a there), `make tree` (serialiser timing and divider start
states), `make crossed` (each block's bench at the crossed corners of process, supply, temperature
and passives), `make flow` (the logic through the OpenROAD flow on every core, into `build/flow`),
`make logic-plot`, `make channel-plot` and `make layout-plot`.

Every Python package that the project names is served from PyPI, so no substitute is used.

## Layout of the repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a cell, and `lane.spice`, the top level with its wire loads |
| `layout/` | the output stage's layout script and the script that draws its PNG |
| `rtl/` | the logic, one SystemVerilog module a file, and the generated preset package |
| `flow/` | the script, configuration and constraints that take the logic through the OpenROAD flow, and its timing script |
| `benches/` | ngspice block benches, the command benches of the sign-off rows and the deck pieces they share (`benchlib`, `lanedeck`, `linkruns`, `training`, `clockruns`) |
| `aalspur/` | channel generator, PRBS, measurements, link model, detector model, logic runner and the finger merge of extracted netlists |
| `tests/` | pytest cases, with self-made inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the lane's and the output stage's configurations and the pending list |
| `doc/` | datasheet, design review table, design notes, attempt records and plots |
