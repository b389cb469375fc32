=========================================
5. PMOS pair with an NMOS mirror load
=========================================

A PMOS pair with an NMOS mirror load has its balanced level at one NMOS Vgs, which moves with the
trim gate's need over process, temperature and supply. The bias block's 20 uA PMOS output
drives the pair's common source directly and serves as the tail, so the amplifier keeps five
transistors and loses the diode and the tail mirror. A PMOS pair at 0.57 V of input leaves little
room at 1.14 V. An 8u/1u device needs 0.51 V of Vsg at 4 uA at ss, -40 C, but a 64u/1u device
split into eight fingers needs only about 0.42 V. The sense input stays on the diode side, so
vcmfb still rises with vcm_sense.

Every run of this attempt was made as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml cmfb_loop --corner CORNER``

and, for the crossings, as

``signoff sim -j 1 --samples 0 benches/crossed.toml cmfb_loop CROSSING``

with the crossing options of ``make crossed`` (schematic, small-signal and steady data). A run of
both temperatures takes about 27 s of CPU. Every run is recorded at commit 6f40f6b.

5.1 First cut
=============

The first cut (64u/1u pair, eight fingers, n-well on the common source, 2u/4u NMOS load,
compensation unchanged, not committed) gave the figures in the next table at the slow and fast
corners.

==========  ==========  ============  =========
Point       Error (mV)  Margin (deg)  Unity MHz
==========  ==========  ============  =========
ss, -40 C   +0.94       53.6          9.23
ss, 125 C   +1.55       69.1          3.24
ff, -40 C   +0.02       58.0          9.38
ff, 125 C   -0.41       66.5          4.44
==========  ==========  ============  =========

The screen, the scratch deck described in attempt 4, gave 8.8 mV at ss with bcs passives. There
the common source sat at 0.93 V, so the reference-side device had 0.09 V of Vsd at the 0.84 V
output and was in triode.
Tying the n-well to VDD raises the pair's Vsg through the body effect, most where the common
source is lowest, and a 2u length raises it further. The screen then gave 4.1 mV, and a 2u/6u
load 2.7 mV. With this amplifier the loop crossed unity at 7.8 MHz at ss, -40 C with
47.8 degrees of margin, because the pair's gm is two to three times the old one. The zero
resistor was shortened from 96u to 64u (about 16.5 kohm) and the capacitor widened from 70u x
70u to 85u x 85u (about 10.8 pF), which keeps the zero near 0.9 MHz and brings the crossing down
to 5.9 MHz. At ss, -40 C an 80u resistor with the old capacitor gave 52.2 degrees, the 64u
resistor 55.5 degrees, and with the wider capacitor 58.4 degrees. These intermediate sizes were
not committed.

5.2 Final sizes
===============

The final sizes, those of commit 6f40f6b, give the figures in the next table at the three
corners and at four crossings, of which the slow, cold one repeats the point ss, -40 C.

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

The row is met at every point, and so is cmfb_phase_margin. Every run crossed unity once, and
above 20 MHz the loop gain stays at -15.4 dB or below (-21.5 dB before).

5.3 Taken out
=============

In a clean-clone CI run with this amplifier, on a tree before commit 3259f7b lengthened the
aggressor steps, the ``lane`` bench at the fast corner stopped in its block runs, because
responses of the link model had not settled. The second aggressor step moved 1.35 % over its
last 8 UI of 48, and with 96 UI (commit 3259f7b) the falling-edge term of the committed preset
moved 1.05 % over its last 8 UI of 96 UI, both against 1 %. The same aggressor deck with the
NMOS-pair amplifier read 0.91 %. The common-mode loop sets the differential level through the
main N tail, so the faster loop leaves a larger tail in every response. The amplifier was taken
out at commit 23d7254, and the cell is the NMOS pair of the present design again. A PMOS pair
with a larger compensation capacitor, which would keep the former crossing near 1.4 to 4.4 MHz,
is the next step and has not been tried.
