=========================================
1. Ideal-driver bound on the model rows
=========================================

This record is an analysis. It bounds what any transmitter within the specified currents
can reach on the two model rows at the slow corner.

1.1 Model of the bound
======================

With a window of one UI the transition-timed boost equals a two-tap FIR, with the transition
level (1 + a) and the steady level 1, where a is the emphasis current over the main current.
The specification allows 0 to 3 mA of emphasis over the 3 mA main bridge, so a is at most 1,
and at most 1.04 with the plan's +-2 % mirrors. An ideal current-mode driver behind the
100 ohm back-termination and 200 fF pads (41 ps pad edge), through the 24-inch channel with
both aggressors at their worst phases, bounds what the transmitter can reach (Aalspur
transmitter lane: architecture, section Equalisation and link budget).

1.2 Figures of the bound
========================

The link model was fed with an ideal 3 mA driver at a = 1 and a one-UI window. It gave an
eye height at 1e-12 of 11.45 mV, margin_mv -2.87 mV and margin_ui -0.064 UI. Each aggressor
takes 17.3 mV at its worst phase, and without them the eye is 46.1 mV. A window of 1.1 UI
gave +1.5 mV and 0.026 UI, and a = 1.2 gave +17.9 mV and 0.18 UI. A 260-bit ngspice run of
the same ideal driver matched the model's waveform within 0.08 mV. These were scratch runs
of the link model and of an ideal-driver deck, neither committed, recorded at commit
19ec383, and their command lines were not recorded.

The design review recomputed the bound with a script of its own on the project's channel
(Design review of the architecture, Review of the trained lane, T1, and Review of the changed
plan, third, V1). The next table gives the bound at each ratio, with the source of each
figure.

===========================  ==========  ==========  ==========================================
Driver, one-UI window        margin_mv   margin_ui   Source
===========================  ==========  ==========  ==========================================
Ideal, a = 1                 -2.87 mV    -0.064 UI   scratch model run, recorded at 19ec383
Ideal, a = 1                 -3.3 mV     -0.073 UI   review, recomputed
Ideal, a = 1.09              +6.3 mV     +0.085 UI   review, the slow corner's own ratio
Ideal, a = 1.2               +17.9 mV    +0.18 UI    scratch model run, recorded at 19ec383
===========================  ==========  ==========  ==========================================

The slow corner's own step responses give E(inf)/M(inf) = 0.546, a ratio of 1.09.
Interpolating the table puts 5 mV of
margin at a >= 1.08 and 0.1 UI at a >= 1.11, that is 3.24 to 3.32 mA of emphasis over a 3 mA
main bridge. Within the specified currents (a <= 1.04) the bound is about +1 mV, and the
time margin stays below 0.1 UI.

The bound also takes the 3 mA driver's main level. The slow corner's own main step is
261.74 mV, about 10 % below that level, so the bound at that corner is lower still.

1.3 Conclusion
==============

Both rows are out of reach within the specified currents, by analysis. The voltage row needs
at least 3.24 mA of emphasis and the time row at least 3.32 mA, against the specified 0 to
3 mA, and the time row is missed even at the slow corner's own a of 1.09. No limit is eased,
and both rows stay printed as unmet with their best figures.

What the design controls is its loss against the bound: an emphasis window at the pad close
to one UI, full emphasis current on a boosted bit, serial edges whose timing depends on
neither history nor parity, and pad edges near 40 ps. The review put that loss at 40.7 mV at
the slow corner (T2). The ``model`` bench prints the ratio (``a_ratio``), the bound at its
corner's own main step at a = 1 and at the measured a (``margin_ideal_a1_mv``,
``margin_ideal_a1_ui``, ``margin_ideal_mv`` and ``margin_ideal_ui``) and the gap
(``ideal_gap_mv``) beside its own margins, so the loss is tracked at every run, as

``AALSPUR_WORKERS=2 signoff sim signoff/aalspur.toml model --corner slow``

1.4 Bound at each corner's own main step
========================================

The ``model`` bench now builds the ideal driver from an ngspice run of an ideal 3 mA current
ramp (85 ps) into the pads and channel at a 2 ps step, scales it to the corner's own main
step and takes the corner's own aggressor steps. The known-answer test of the package puts
the 3 mA case at a = 1 at -2.71 mV and -0.060 UI, within 0.2 mV of the scratch run above.
The next table gives the bench's figures (model from schematic block runs, no bits
simulated), run as above at each corner on the tree of commit 5a280f2.

=========  =======  =========  ====================  ====================  ======================  ========
Corner     a        M(inf)     Ideal, a = 1          Ideal, own a          Design (margin_mv/ui)   Gap
=========  =======  =========  ====================  ====================  ======================  ========
slow       1.093    261.7 mV   -5.32 mV, -0.150 UI   +3.37 mV, +0.054 UI   -34.38 mV, -0.150 UI    37.7 mV
typical    1.120    282.2 mV   -1.93 mV, -0.040 UI   +10.38 mV, +0.125 UI  -37.35 mV, -0.150 UI    47.7 mV
fast       1.075    305.7 mV   +1.95 mV, +0.028 UI   +10.06 mV, +0.117 UI  -55.86 mV, -0.150 UI    65.9 mV
=========  =======  =========  ====================  ====================  ======================  ========

At the slow corner's own main step an ideal driver misses both rows even at the design's
own a of 1.09, and at a = 1 it misses them by 10.3 mV and 0.25 UI. This confirms the
conclusion of 1.3 at the corner's own level.
