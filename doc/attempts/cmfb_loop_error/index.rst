==================================================
Attempts on row cmfb_loop_error (loop_error_mv)
==================================================

1. Row and limit
================

The specification asks for a pad common mode of 0.60 V +-50 mV, held by a five-transistor CMFB
amplifier against a resistor-divider reference. Row cmfb_loop_error holds the loop's share of
that budget (``cmfb_loop.loop_error_mv``), the sensed common mode less the reference in steady
state, within +-5 mV at -40 and 125 C at every corner. The error is the gap between the
amplifier's balanced output level and the voltage that the trim gate needs, over the
amplifier's gain.

2. Present design
=================

The amplifier is an NMOS pair (4u/14u) with a PMOS mirror load (10u/6u) and an NMOS tail (16u/1u)
mirrored from a diode on the bias block's 20 uA, with the trim device at 26.8u (attempt 6,
commit 07efe7c). The long, narrow pair leaves the tail in triode at 0.04 to 0.07 V, so the tail
passes 8 to 18 uA and its current falls where the trim gate needs most. The next table gives its
figures at the three corners and with ss devices and bcs passives (output stage extracted,
small-signal and operating point, ``cmfb_loop`` as in attempt 6, recorded at commit 07efe7c).

==================  ==========  ============  =========  ==========
Point               Error (mV)  Margin (deg)  Unity MHz  vcmfb (V)
==================  ==========  ============  =========  ==========
tt, -40 C           +0.47       49.5          2.67       0.571
tt, 125 C           -0.07       69.9          0.77       0.604
ss, -40 C           +2.97       47.6          2.31       0.641
ss, 125 C           +3.84       74.4          0.56       0.708
ff, -40 C           -2.34       55.4          2.67       0.506
ff, 125 C           -3.67       68.6          0.89       0.537
ss, bcs, 125 C      +8.76       84.6          0.36       0.846
==================  ==========  ============  =========  ==========

The former amplifier (8u/8u pair, 10u/4u load) read 5.96 mV at ss, 125 C and 13.49 mV at ss
with bcs passives. The crossing with bcs passives is held by ``make crossed`` alone and is
listed as ``crossed_cmfb_trim``. There the trim device sits in triode and its gate needs
0.85 V.

3. Best and latest figures
==========================

The latest figures are those of attempt 6 in the table above, -3.67 to +3.84 mV over the six
points, so the row is met with 1.16 mV to spare at ss, 125 C. They come from single-bench runs,
and the clean-clone CI run on commit 10bd200 (``.ci/run``) printed the same six figures, with
the lane's PRBS7 at 0 errors at every corner and every planted fault caught. The same runs left the link
model's responses settled at the fast corner and moved no ``txdc`` row at the slow and fast
corners, and the start-up peak at the fast corner rose from 0.785 to 0.865 V.

The last clean-clone CI runs with the former amplifier (commits 7481617 and 47673c7, ``.ci/run``,
that is ``signoff run signoff/aalspur.toml``) read 0.09 to 0.84 mV at typical, 3.52 to 5.96 mV
at the slow corner and -3.85 to -3.53 mV at the fast corner.

The figure closest to zero among the recorded runs is that of attempt 5, the PMOS-input
amplifier, at -1.56 to +0.47 mV over the six points (commit 6f40f6b). It met the row and was
taken out at commit 23d7254, because its faster loop left unsettled responses in the link model.

4. Limits of the present form
=============================

With an NMOS input pair the error sits within about 1.2 mV of the limit at ss, 125 C. The trim
gate needs 0.70 V there, because its 0.45 to 0.59 mA sits at a high current density and follows
the NMOS threshold, while the balanced level (VDD less one PMOS Vsg) falls at ss. In this kit an
NMOS reaches a gm/gds of only 50 to 60 even at L = 8u, so the gain of an NMOS pair stays near 30
to 50 (attempt 4). The resized pair gains its margin partly from a tail current that falls at
ss and 125 C, and no row holds the tail's operating region. The loop crosses unity at 0.56 to
2.7 MHz, below the former 1.4 to 4.4 MHz.

The cascode pair of attempt 3 met the row but is not a five-transistor amplifier. A PMOS pair
with a larger compensation capacitor, which would keep the former crossing, is the step that the
records name for the crossing with bcs passives, and it has not been tried.

5. Records
==========

The records are listed in the next table, in the order of their numbers, each with the commit
that records its runs. Attempts 1 to 3 come from the design notes.

======  ===========================  ==================================  =====================  ===========
Record  File                         Title                               Kind                   Recorded at
======  ===========================  ==================================  =====================  ===========
1       1_trim_device_width.rst      Trim device width                   attempt on the design  08c5c4a
2       2_diode_biased_cascodes.rst  Cascodes biased from two diodes     attempt on the design  08c5c4a
3       3_cascode_pair.rst           Cascode pair on the input pair      attempt on the design  08c5c4a
4       4_nmos_pair_resized.rst      NMOS pair resized                   attempt on the design  6f40f6b
5       5_pmos_pair.rst              PMOS pair with an NMOS mirror load  attempt on the design  6f40f6b
6       6_nmos_pair_committed.rst    NMOS pair resized, committed        change of the design   07efe7c
======  ===========================  ==================================  =====================  ===========
