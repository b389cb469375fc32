# Aalspur

Aalspur is a 2.5 Gb/s NRZ current-mode transmitter lane in IHP SG13G2 1.2 V CMOS. It takes a
32-bit word at 78.125 MHz and drives a 24-inch FR4 board trace through a 3 mA push-pull H-bridge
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

The table gives the figures of the last sign-off run at each corner. Every figure is from the
schematic (transistor netlists with estimated wire loads, no extraction).

RESULTS_TABLE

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
