==================================================
Attempts on row cmfb_loop_error (loop_error_mv)
==================================================

The row holds the sensed common mode less the reference, in steady state, within +-5 mV at
-40 and 125 C at every corner. The error is the gap between the amplifier's balanced output
level and the voltage that the trim gate needs, over the amplifier's gain. Every figure
below is schematic, small-signal and steady data, from runs made as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml cmfb_loop --corner CORNER``

and, for the crossings, as

``signoff sim -j 1 --samples 0 benches/crossed.toml cmfb_loop CROSSING``

with the crossing options of ``make crossed``. Every attempt is recorded at commit 6f40f6b,
and each names the circuits that its runs took. A run of both temperatures takes about 27 s of
CPU. Sizes were first screened in a scratch deck that holds the bias block and the amplifier
alone, sweeps vcm_sense about vref at each point's corner and reads the input at which the
output reaches the trim gate voltage of the closed-loop run. At the starting point the screen
gave every bench figure to within 0.01 mV.

1. Starting point
=================
The amplifier is an NMOS pair (8u/8u) with a PMOS mirror load (10u/4u) and an NMOS tail
(16u/1u) mirrored from a diode on the bias block's 20 uA. The runs at the three corners
and at three crossings took the circuits of commit ea92b0f and gave the figures below.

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
trim gate needs more at ss and at 125 C. The gain is 35 at ss, 125 C, set by the pair's
output conductance (1.0 uS at 7.7 uA). At ss with bcs passives the trim device carries
0.63 mA at 0.21 V of Vds, so it sits in triode and needs 0.84 V, where the PMOS load leaves
saturation and the gain falls to 10.

2. NMOS pair resized
====================
The screen was run over the pair, the load and the tail ratio. A wider pair (32u/8u and
64u/8u) moved towards weak inversion but its output conductance rose with its gm, and at ff,
125 C, where the output sits lowest, the gain fell to 6.6 and 3.3. Half and a quarter of the
tail current raised the balanced level by 0.1 to 0.2 V and pushed ff, 125 C to -7.7 and
-11.2 mV. In this kit a 32u/8u NMOS at 8 uA reaches a gm/gds of only 49 at ss, 125 C and 59
at ss, -40 C, against 248 and 319 for a PMOS of the same size, so the gain of an NMOS pair
stays near 30 to 50 whatever its size.

The best of the sweep was a 4u/14u pair with a 10u/6u load, which was not committed. The
runs at the three corners gave the figures below.

==========  ==========  ============
Point       Error (mV)  Margin (deg)
==========  ==========  ============
tt, -40 C   +0.47       53.6
tt, 125 C   -0.07       70.9
ss, -40 C   +2.97       51.6
ss, 125 C   +3.84       75.1
ff, -40 C   -2.34       58.8
ff, 125 C   -3.67       69.6
==========  ==========  ============

The row was met, but the screen gave 8.4 mV at ss with bcs passives, where the load still
leaves saturation. With this amplifier a wider trim device (32u) or one more fixed N tail
unit, tried in scratch copies of the loop deck's operating point, narrowed the spread between
ss with bcs passives and ff, 125 C only from 12.4 mV to 10.8 and 11.6 mV, so the trim device
was left alone. The resize was not kept, because the form of item 3 did better.

3. PMOS pair with an NMOS mirror load
=====================================
A PMOS pair with an NMOS mirror load has its balanced level at one NMOS Vgs, which moves
with the trim gate's need over process, temperature and supply. The bias block's 20 uA PMOS
output drives the pair's common source directly and serves as the tail, so the amplifier
keeps five transistors and loses the diode and the tail mirror. A PMOS pair at 0.57 V of input
leaves little room at 1.14 V: an 8u/1u device needs 0.51 V of Vsg at 4 uA at ss, -40 C, but a
64u/1u device split into eight fingers needs only about 0.42 V. The sense input stays on the
diode side, so vcmfb still rises with vcm_sense.

The first cut (64u/1u pair, eight fingers, n-well on the common source, 2u/4u NMOS load,
compensation unchanged, not committed) gave the figures below at the slow and fast
corners.

==========  ==========  ============  =========
Point       Error (mV)  Margin (deg)  Unity MHz
==========  ==========  ============  =========
ss, -40 C   +0.94       53.6          9.23
ss, 125 C   +1.55       69.1          3.24
ff, -40 C   +0.02       58.0          9.38
ff, 125 C   -0.41       66.5          4.44
==========  ==========  ============  =========

The screen gave 8.8 mV at ss with bcs passives. There the common source sat at 0.93 V, so
the reference-side device had 0.09 V of Vsd at the 0.84 V output and was in triode. Tying
the n-well to VDD raises the pair's Vsg through the body effect, most where the common
source is lowest, and a 2u length raises it further. The screen then gave 4.1 mV, and a
2u/6u load 2.7 mV. With this amplifier the loop crossed unity at 7.8 MHz at ss, -40 C with
47.8 degrees of margin, because the pair's gm is two to three times the
old one. The zero resistor was shortened from 96u to 64u (about 16.5 kohm) and the capacitor
widened from 70u x 70u to 85u x 85u (about 10.8 pF), which keeps the zero near 0.9 MHz and
brings the crossing down to 5.9 MHz. At ss, -40 C an 80u resistor with the old capacitor
gave 52.2 degrees, the 64u resistor 55.5 degrees, and with the wider capacitor 58.4 degrees.
These intermediate sizes were not committed.

The final sizes, those of commit 6f40f6b, give the following at the three corners and at
four crossings.

==================  ==========  ============  =========  ============  ==========
Point               Error (mV)  Margin (deg)  Unity MHz  DC gain (dB)  vcmfb (V)
==================  ==========  ============  =========  ============  ==========
tt, -40 C           -0.03       59.8          6.19       55.5          0.571
tt, 125 C           -0.75       70.4          2.52       44.9          0.604
ss, -40 C           +0.47       58.4          5.94       58.0          0.641
ss, 125 C           +0.35       73.1          2.02       43.1          0.710
ff, -40 C           -0.49       62.1          5.86       51.2          0.505
ff, 125 C           -1.56       69.5          2.70       42.1          0.536
ss, bcs, 125 C      +3.44       83.3          1.34       21.3          0.852
ff, 1.14 V, 125 C   -0.69       75.0          2.22       39.2          0.607
ff, wcs, 125 C      -1.20       74.2          2.47       42.8          0.511
==================  ==========  ============  =========  ============  ==========

The row is met at every point, and so is cmfb_phase_margin. Every run crossed unity once,
and above 20 MHz the loop gain stays at -15.4 dB or below (-21.5 dB before).

In a clean-clone CI run with this amplifier, on a tree before commit 3259f7b lengthened the
aggressor steps, the ``lane`` bench at the fast corner stopped in its block runs, because
responses of the link model had not settled: the second aggressor step moved 1.35 % over its
last 8 UI of 48, and with 96 UI (commit 3259f7b) the falling-edge term of the committed
preset moved 1.05 % over its last 8 UI of 96 UI, both against 1 %. The same
aggressor deck with the NMOS-pair amplifier read 0.91 %. The common-mode loop sets the
differential level through the main N tail, so the faster loop leaves a larger tail in every
response. The amplifier was taken out at commit 23d7254, and the cell is the NMOS pair of
item 1 again. A
PMOS pair with a larger compensation capacitor, which would keep the former crossing near
1.4 to 4.4 MHz, is the next step. The row stays open in ``signoff/pending``.
