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

The amplifier is an NMOS pair (8u/8u) with a PMOS mirror load (10u/4u) and an NMOS tail (16u/1u)
mirrored from a diode on the bias block's 20 uA, with the trim device at 26.8u. The next table
gives its figures on the circuits of commit ea92b0f at the three corners and at three crossings
(schematic, small-signal and steady data, ``cmfb_loop`` as in attempt 5, recorded at commit
6f40f6b).

==================  ==========  ============  ==========  ============
Point               Error (mV)  Margin (deg)  vcmfb (V)   Balanced (V)
==================  ==========  ============  ==========  ============
tt, -40 C           +0.09       56.3          0.571       0.567
tt, 125 C           +0.84       71.6          0.603       0.574
ss, -40 C           +3.52       55.1          0.640       0.483
ss, 125 C           +5.96       74.4          0.706       0.496
ff, -40 C           -3.53       59.6          0.506       0.652
ff, 125 C           -3.86       71.2          0.537       0.655
ss, bcs, 125 C      +13.47      84.7          0.841       0.474
ff, 1.14 V, 125 C   +1.79       77.4          0.605       0.547
ff, wcs, 125 C      -2.06       76.0          0.511       0.576
==================  ==========  ============  ==========  ============

The balanced level (VDD less one PMOS Vsg) falls at ss and rises at ff and with VDD, while the
trim gate needs more at ss and at 125 C. The gain is 35 at ss, 125 C, set by the pair's output
conductance (1.0 uS at 7.7 uA). At ss with bcs passives the trim device carries 0.63 mA at
0.21 V of Vds, so it sits in triode and needs 0.84 V, where the PMOS load leaves saturation and
the gain falls to 10. That crossing is held by ``make crossed`` alone and is listed as
``crossed_cmfb_trim``.

3. Best and latest figures
==========================

The latest figures, with the output stage extracted, come from the clean-clone CI run on commit
7481617 (``.ci/run``, that is ``signoff run signoff/aalspur.toml``, operating point). The loop
error reads 0.09 to 0.84 mV at typical, 3.52 to 5.96 mV at the slow corner and -3.85 to
-3.53 mV at the fast corner, so the row misses at ss, 125 C by 0.96 mV. A second clean-clone run
on commit 47673c7 printed the same row figures. The present amplifier read the same 5.96 mV at
ss, 125 C on the schematic, on the circuits of commit ea92b0f and at commit 8f6917f.

The figure closest to the limit among the recorded runs is that of attempt 5, the PMOS-input
amplifier, at -1.56 to +0.47 mV over the six points (commit 6f40f6b). It met the row and was
taken out at commit 23d7254. The row stays open in ``signoff/pending`` with the present
amplifier's 5.96 mV.

4. Why the row is missed
========================

With an NMOS input pair the error sits near the limit at ss, 125 C. The trim gate needs 0.70 V
there, because its 0.45 to 0.59 mA sits at a high current density and follows the NMOS
threshold, while the balanced level moves the other way, from 0.48 V at ss to 0.65 V at ff. The
gain of about 36 is set by the pair's output conductance, which halo devices keep at long
channel. A 16u/16u pair changed the error by 0.4 mV and cost 15 degrees of margin through the
larger sense-side gate (design notes, Loop error at the amplifier's range end). In this kit an
NMOS reaches a gm/gds of only 50 to 60 even at L = 8u, so the gain of an NMOS pair stays near 30
to 50 (attempt 4).

The records do not show the row out of reach. Three of the recorded forms met it at the six
points on the schematic. The cascode pair of attempt 3 is not a five-transistor amplifier. The
resized NMOS pair of attempt 4 (-3.67 to +3.84 mV) was set aside for the PMOS pair, was not
committed, and the records hold no run of it beyond the ``cmfb_loop`` bench and the screen. The
PMOS pair of attempt 5 was taken out because its faster loop (unity at 2.0 to 6.2 MHz against
1.4 to 4.4 MHz) left unsettled responses in the link model's block runs at the fast corner. A
PMOS pair with a larger compensation capacitor, which would keep the former crossing, is the
step that the records name, and it has not been tried.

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
======  ===========================  ==================================  =====================  ===========
