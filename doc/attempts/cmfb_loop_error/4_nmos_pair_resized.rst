=======================
4. NMOS pair resized
=======================

The amplifier of the present design (an NMOS pair of 8u/8u with a PMOS mirror load of 10u/4u and
an NMOS tail of 16u/1u) was resized. Sizes were first screened in a scratch deck that holds the
bias block and the amplifier alone, sweeps vcm_sense about vref at each point's corner and reads
the input at which the output reaches the trim gate voltage of the closed-loop run. At the
starting point the screen gave every bench figure to within 0.01 mV.

The screen was run over the pair, the load and the tail ratio. A wider pair (32u/8u and 64u/8u)
moved towards weak inversion but its output conductance rose with its gm, and at ff, 125 C,
where the output sits lowest, the gain fell to 6.6 and 3.3. Half and a quarter of the tail
current raised the balanced level by 0.1 to 0.2 V and pushed ff, 125 C to -7.7 and -11.2 mV. In
this kit a 32u/8u NMOS at 8 uA reaches a gm/gds of only 49 at ss, 125 C and 59 at ss, -40 C,
against 248 and 319 for a PMOS of the same size, so the gain of an NMOS pair stays near 30 to 50
whatever its size.

The best of the sweep was a 4u/14u pair with a 10u/6u load, which was not committed. It was run
at the three corners as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml cmfb_loop --corner CORNER``

(schematic, small-signal and steady data), and the runs are recorded at commit 6f40f6b.

The next table gives the loop error and the phase margin at each point.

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

The row was met, but the screen gave 8.4 mV at ss with bcs passives, where the load still leaves
saturation. With this amplifier a wider trim device (32u) or one more fixed N tail unit, tried in
scratch copies of the loop deck's operating point, narrowed the spread between ss with bcs
passives and ff, 125 C only from 12.4 mV to 10.8 and 11.6 mV, so the trim device was left alone.
The resize was not kept, because the form of attempt 5 did better.
