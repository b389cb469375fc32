# Aalspur

Aalspur is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It takes a
32-bit word at 78.125 MHz and drives a 24-inch FR4 board trace through a 2.65 mA push-pull H-bridge
with transition-timed pre-emphasis, a 100 Ω back-termination and a common-mode loop. This release
carries the whole data and clock path as transistor netlists on the kit and sends PRBS7 through
the project's channel model. The bring-up logic, the link model, the layout of the output stage and
the datasheet are not built yet (see `signoff/pending`).

```
 word --> gearbox --16 b @ 156.25 MHz--> 16:1 latch-mux tree --serial--+--> replica delay --> pre-driver --> main H-bridge -----+--> txp / txn
 (logic)                                      ^                       +--> early delay --d_e--+                                  |  100 ohm rppd
                                              |                       +--> late delay ---d_l--+--> window gates --> emphasis bridge +  CM sense --> CMFB
 ck_in 1.25 GHz --> receiver --> DCC (5 b) --> ck / ckb --+--> last 2:1 stage                                    0..3 mA        bandgap V/R bias
                                     |                    +--> RC filters --> swap --> StrongARM --> cmp_out (logic)
                                     +--> div2 --> div2 --> div2 (ck_par) --> div2 (ck_word)
```

## Results

The table gives the figures of `signoff run signoff/aalspur.toml` as `.ci/run` runs it, at
the typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C)
corners. Every figure is from the schematic: transistor netlists with estimated wire loads, no
extraction. Rows marked with two temperatures give the range over −40 °C and 125 °C at that
corner's process and supply.

| Row | Limit | Typical | Slow | Fast | Run and bits |
|---|---|---|---|---|---|
| PRBS7 errors, 24-inch channel, aggressors active | 0 | 0 | 0 | 0 | `lane`, 225 bits simulated, 162 compared |
| Far-end eye height | ≥ 35 mV at slow | 78.6 mV | 61.8 mV | 71.9 mV | `lane`, 162 bits |
| Far-end eye width at 0 V | ≥ 0.45 UI at slow | 0.629 UI | 0.585 UI | 0.637 UI | `lane`, 162 bits |
| Steady pad swing, two temperatures | 260 to 340 mVppd | 306.8 to 309.0 | 283.7 to 285.4 | 328.5 to 331.3 | `txdc`, 128 bits after 6 µs of waits and 144 bits a pe_cur setting |
| Pad common mode, two temperatures | 0.55 to 0.65 V | 0.591 to 0.593 | 0.566 to 0.568 | 0.612 to 0.620 | `txdc`, same 128 and 144 bits |
| Common mode over 10 mismatch samples | 0.55 to 0.65 V | 0.588 to 0.595 | | | `txdc`, seeds 1 to 10, same bits each |
| Boost at pe_cur 0, two temperatures | −1 to 1 dB | **1.71 to 2.26** | **2.23 to 3.17** | **1.14 to 1.35** | `txdc`, 144 bits at pe_cur 0, open |
| Boost at pe_cur 3, two temperatures | ≥ 5 dB | 6.45 to 7.15 | 6.56 to 7.32 | 6.25 to 6.90 | `txdc`, 144 bits at pe_cur 3 |
| Smallest boost step | ≥ 0.5 dB | 1.16 | 1.08 | 1.25 | `txdc`, 144 bits a setting |
| Differential return loss to 1.25 GHz | ≥ 12 dB | 16.4 | 17.5 | 15.0 | `rl`, small-signal, no bits |
| Energy per bit at pe_cur 3 | ≤ 18 pJ/bit | 9.74 | | | `power`, 127 of 175 bits |
| Smallest tail Vds over boosted bits | ≥ 0.15 V | 0.240 | 0.184 | 0.272 | `txdc`, 144 bits at pe_cur 3 (design review R1) |
| Pre-driver low level | ≤ 0.15 V | 0.120 | 0.121 | 0.130 | `predrv` block bench, 56 bits |
| 20 to 80 % pad edge, no emphasis | ≤ 50 ps at slow | | 40 ps | | `txdc`, 144 bits at pe_cur 0 |

Figures in bold miss their limit and stand in `signoff/pending`, as do the rows that need parts
not built yet: the link model and its margins, the duty bench, the logic and its flow, and the
3 Gb/s stretch run. The verdict of this run is `SIGNOFF OPEN`. The lane's far-end eye at the
slow corner is shown below (`lane` bench, schematic, 162 bits).

![Far-end eye at the slow corner](doc/img/eye_slow.png)

The channel's differential insertion loss and the far-end crosstalk of both aggressors come
from the channel generator (`make channel-plot`).

![Channel loss and crosstalk](doc/img/channel_loss.png)

## Use

The lane needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 and make. It also needs `signoff`, the project's sign-off command, which runs the
benches at the locked corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Both commands set up the Python environment in `build/venv` (pinned in `requirements.txt`) on
first use.

```
make lane     # lane at the typical corner, far-end eye in build/lane/eye_typical.png
make check    # tests, then signoff run on every configuration, as CI runs them
```

Every Python package that the project names is served from PyPI, so no substitute is used.

## Layout of the repository

The repository is organised as follows.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a cell, and `lane.spice`, the top level with its wire loads |
| `benches/` | ngspice block benches and the command benches of the sign-off rows |
| `aalspur/` | channel generator, PRBS generator and far-end measurement |
| `tests/` | pytest cases, with self-made inputs in `tests/cases/` |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design review table, design notes and plots |
