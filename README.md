# Aalspur

Aalspur is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It takes a
32-bit word at 78.125 MHz and drives a 24-inch FR4 board trace through a 3 mA push-pull H-bridge
with transition-timed pre-emphasis of 0 to 3 mA, a 100 Ω back-termination and a common-mode loop.
The bring-up logic powers the lane up, trains its duty-cycle corrector on a StrongARM detector,
loads the channel's pre-emphasis preset and sends PRBS7. A peak-distortion link model, fed with
block responses taken on transistors at each corner, chooses the presets and predicts the eye.
The whole data and clock path is transistor netlists on the kit. The output stage is not drawn
yet, so every figure below is from the schematic (see `signoff/pending`).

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
9c5c45b (every row figure identical to a run on adda0a8), at the typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
−40 °C) corners. Every transistor figure is from the schematic (transistor netlists with
estimated wire loads, no extraction), and model figures are estimates with no bits of their own.
Rows marked with two temperatures give the range over −40 °C and 125 °C at that corner's process
and supply. Boost is read on the rising and the falling transition apart, and each boost row
takes the weaker one. The datasheet (`doc/datasheet.rst`) has the full table.

| Row | Limit | Typical | Slow | Fast | Run and bits |
|---|---|---|---|---|---|
| PRBS7 errors, 24-inch channel, aggressors at worst phase | 0 | 0 | 0 | 0 | `lane`, 225 bits simulated, 162 compared |
| Far-end eye height | ≥ 35 mV at slow | 65.79 mV | 55.99 mV | 60.80 mV | `lane`, 162 bits |
| Far-end eye width at 0 V | ≥ 0.45 UI at slow | 0.595 UI | 0.594 UI | 0.581 UI | `lane`, 162 bits |
| Model eye against transistor eye | ≤ 20 % | 1.14 % | 11.59 % | 2.38 % | `lane`, model on the lane's own sequences |
| Steady pad swing, settled, two temperatures | 260 to 340 mVppd | 311.5 to 314.1 | 288.3 to 290.1 | 334.9 to 338.0 | `txdc`, 228 bits after 6 µs of waits |
| Pad common mode, two temperatures | 0.55 to 0.65 V | 0.600 to 0.601 | 0.573 to 0.575 | 0.627 | `txdc`, same bits |
| Common mode over 10 mismatch samples | 0.55 to 0.65 V | 0.598 to 0.601 | | | `txdc`, seeds 1 to 10 |
| Boost at pe_cur 0, weaker transition, two temperatures | −1 to 1 dB | −0.43 | −0.46 to −0.45 | −0.42 | `txdc`, 114 bits a setting |
| Boost at pe_cur 3, weaker transition, two temperatures | ≥ 5 dB | **4.76** to 5.22 | 5.50 to 5.57 | **3.31 to 3.33** | `txdc`, 130 bits |
| Smallest boost step, each transition | ≥ 0.5 dB | 1.68 | 1.55 | 1.08 | `txdc` |
| Smallest tail Vds over boosted bits, whole bit | ≥ 0.15 V | 0.221 | 0.160 | 0.252 | `txdc`, 130 bits at pe_cur 3 |
| Differential return loss to 1.25 GHz | ≥ 12 dB | 15.46 | 16.57 | 14.23 | `rl`, small-signal, no bits |
| The same, output stage alone, 50 Ω port | ≥ 12 dB | 16.66 | 17.79 | 15.04 | `txdrv_rl`, small-signal, no bits |
| Energy per bit at pe_cur 3 | ≤ 18 pJ/bit | 7.88 | | | `power`, 127 of 175 bits |
| Alternate bit widths after correction, 46 % clock | ≤ 12 ps | 6.8 | 7.9 | 8.8 | `duty`, 62 bits |
| The same over 8 mismatch samples | ≤ 12 ps | **4.2 to 15.4** | | | `duty`, 62 bits a sample |
| Model margin at 1e-12, voltage and time | ≥ 5 mV, ≥ 0.1 UI at slow | | **−34.4 mV, −0.150 UI** | | `model`, from schematic block runs |
| Ideal driver at the corner's own main step, a = 1 and measured a | | −1.9 and +10.4 mV | −5.3 and +3.4 mV | +2.0 and +10.1 mV | `model`, a = 1.12, 1.09 and 1.07 |
| Early-code delay steps, smallest and largest | 15 to 25 ps | 20.1 to 21.2 | 20.7 to 22.7 | 16.6 to 17.8 | `model`, block runs |
| CMFB phase margin with the 24-inch line | ≥ 45° | 56.3 to 71.6 | 55.1 to 74.4 | 59.6 to 71.2 | `cmfb_loop`, small-signal |
| CMFB loop error, two temperatures | −5 to 5 mV | 0.09 to 0.84 | 3.52 to **5.96** | −3.86 to −3.53 | `cmfb_loop`, operating point |
| DCC residual after the best code, 40 to 60 %, worse of two temperatures | ≤ 10 ps | 6.03 | 6.70 | 6.58 | `dcc`, 5 periods a code |
| Logic bench failures, time-out flagged, unknown outputs | 0, 1, 0 | 0 of 44, 1, 0 | | | `logic`, RTL on Icarus |

Figures in bold miss their limit and stand in `signoff/pending`, as do the parts not built yet:
the OpenROAD flow of the logic, the layout of the output stage and the 3 Gb/s stretch run. The
verdict of this run is `SIGNOFF OPEN`. The lane's far-end eye at the slow corner is shown below
(`lane` bench, schematic, 162 bits).

![Far-end eye at the slow corner](doc/img/eye_slow.png)

The model's margin scan at the slow corner (the `model` bench of the same run, from schematic
block runs, with the committed preset's edge terms and the serialiser's edge timing) and the duty
search of the RTL on Icarus around the detector model at a 46 % clock are shown
below.

![Model margin scan at the slow corner](doc/img/margin_slow.png)

![Duty search training trace](doc/img/training_trace.png)

The channel's differential insertion loss and the far-end crosstalk of both aggressors come
from the channel generator (`make channel-plot`).

![Channel loss and crosstalk](doc/img/channel_loss.png)

The output stage has a configuration of its own, `signoff/txdrv.toml`, whose single row is the
differential return loss of txdrv alone (at least 12 dB up to 1.25 GHz, 200 fF pads). Its bench
`txdrv_rl` drives the stage from bench sources and uses each pad's 50 Ω load to VDD/2 as the
measurement port's reference. Until the stage is drawn the row runs on the schematic (15.04 to
18.75 dB over the corners and both temperature ends), and signoff holds it open, because the row
is met only on the extracted netlist.

## Use

The lane needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog, Python 3.11 and make. It also needs `signoff`, the project's sign-off command,
which runs the benches at the locked corners and holds each figure to the specification. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed
in `signoff/pending`.

Both commands set up the Python environment in `build/venv` (pinned in `requirements.txt`,
cocotb among them) on first use.

```
make lane     # lane at the typical corner, far-end eye in build/lane/eye_typical.png
make check    # tests, then signoff run on every configuration, as CI runs them
```

`make lane` prints the lane's figures and writes its eye even when a row of the lane bench is
missed, and says so. It runs the lane bench's block decks on every core and the lane transient on
one. On a fresh clone of commit adda0a8 it took 16 minutes, set-up included, while a CI run
shared the machine (0 errors, 65.79 mV at typical, eye written). The whole of `.ci/run` on a clean clone of commit 9c5c45b took 62 minutes on 8 cores (set-up
and tests 5 minutes, the rows 37 minutes, the planted faults 20 minutes), with signoff running
8 benches side by side and each bench one deck at a time, so no run shared a core. The lane
transient took 3.08, 2.80 and 3.26 CPU seconds a bit at typical, slow and fast in that run
(225 bits a corner), against about 1 in the plan, so CI misses its 30-minute aim (listed as
`ci_time`). `make check` sets `SIGNOFF_JOBS` (benches side by side, `nproc` by default) and
`AALSPUR_WORKERS` (decks a bench runs side by side) so that their product stays within `nproc`.
Longer runs are make targets whose results are recorded in `doc/`: `make presets` (block runs at
three corners and the preset package), `make tree` (serialiser timing and divider start states),
`make crossed` (each block's bench at the crossed corners of process, supply, temperature and
passives), `make logic-plot` and `make channel-plot`.

Every Python package that the project names is served from PyPI, so no substitute is used.

## Layout of the repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a cell, and `lane.spice`, the top level with its wire loads |
| `rtl/` | the logic, one SystemVerilog module a file, and the generated preset package |
| `benches/` | ngspice block benches and the command benches of the sign-off rows |
| `aalspur/` | channel generator, PRBS, measurements, link model, detector model and logic runner |
| `tests/` | pytest cases, with self-made inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the lane's and the output stage's configurations and the pending list |
| `doc/` | datasheet, design review table, design notes, attempt records and plots |
