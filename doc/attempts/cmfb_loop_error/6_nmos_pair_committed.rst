==================================
6. NMOS pair resized, committed
==================================

The sizes of attempt 4 were put into the cell at commit 07efe7c. The input pair is 4u/14u in two
fingers and the PMOS mirror load 10u/6u in two fingers. The tail and its diode (16u/1u), the
trim device and the compensation are unchanged. Every run below holds the output stage
extracted (``make layout``) and the other blocks as schematics, and each was run on the circuits
of commit 07efe7c. The former design's runs, marked "before", were made on a clean copy of
commit 7fc0f85 with the same commands.

6.1 Loop error and phase margin
===============================

The loop was run at each corner as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml cmfb_loop --corner CORNER``

(small-signal and operating point, both temperatures), and the crossing with ss devices and bcs
passives at 1.14 V as

``signoff sim -j 1 --samples 0 benches/crossed.toml cmfb_loop --corner ss_bcs --at temp=125``

The next table gives the figures at the six locked points and at that crossing.

==================  ==========  ============  =========  ============  =========
Point               Error (mV)  Margin (deg)  Unity MHz  DC gain (dB)  vcmfb (V)
==================  ==========  ============  =========  ============  =========
tt, -40 C           +0.466      49.54         2.67       49.11         0.5711
tt, 125 C           -0.069      69.93         0.771      38.44         0.6036
ss, -40 C           +2.966      47.64         2.31       52.20         0.6405
ss, 125 C           +3.843      74.35         0.564      37.50         0.7076
ff, -40 C           -2.338      55.39         2.67       43.92         0.5059
ff, 125 C           -3.666      68.64         0.886      34.66         0.5368
ss, bcs, 125 C      +8.760      84.64         0.357      22.53         0.8462
==================  ==========  ============  =========  ============  =========

Rows cmfb_loop_error and cmfb_phase_margin are met at all six points, and the errors agree with
those of attempt 4 to within 0.01 mV. Every run crossed unity once. The margins are 1 to 4
degrees below those recorded for attempt 4, but the former design also reads lower on this
tree than in its records. Before the change it read 47.92 and 72.56 degrees, +3.515 and
+5.958 mV, and 4.22 and 1.28 MHz at ss, -40 C and ss, 125 C, and +13.492 mV with 84.09 degrees
at ss with bcs passives. At the six points the loop now crosses unity at 0.56 to 2.7 MHz,
against the 1.4 to 4.4 MHz of the former design's records, so it is slower, not faster as
with attempt 5. The crossing with bcs passives
is still missed, at 8.76 mV against 13.49 mV before.

6.2 Operating point of the amplifier
====================================

The operating points of the ``cmfb_loop`` decks at the slow and fast corners were printed in
copies of those decks. The next table gives the tail node, the tail and diode currents and the
balanced level at the mirror node.

==========  ======  ==============  ==============  ==============  ==========
Point       Design  Tail node (V)   Tail (uA)       Diode (uA)      Mirror (V)
==========  ======  ==============  ==============  ==============  ==========
ss, -40 C   before  0.119           14.96           18.57           0.482
ss, -40 C   after   0.037           9.89            18.57           0.484
ss, 125 C   before  0.125           15.41           17.85           0.494
ss, 125 C   after   0.038           7.83            17.85           0.538
ff, -40 C   after   0.073           17.84           22.82           0.618
ff, 125 C   after   0.055           12.99           22.16           0.679
==========  ======  ==============  ==============  ==============  ==========

The narrow, long pair needs more gate voltage, so the tail node falls to 0.04 to 0.07 V and the
tail runs in triode. Its current drops most at ss and 125 C, which raises the balanced level
there by 44 mV. The gap to the trim gate's 0.71 V falls from 0.21 to 0.17 V, and the
amplifier's gain (that gap over the error) rises from 36 to 44. The two together move the error
at ss, 125 C from +5.96 to +3.84 mV. The amplifier current therefore follows the tail node and the
input common mode instead of the bias block. No row holds the tail's operating region.

6.3 Start-up at the fast corner
===============================

The start-up run was made as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml cmfb_start --corner fast``

No row holds this bench. The next table compares its figures with those before the change.

=======================  ======  ======
Figure                   Before  After
=======================  ======  ======
Common mode (V)          0.6262  0.6274
Loop error (mV)          -3.532  -2.338
Peak (V)                 0.7853  0.8645
Settling (ns)            1024.2  1109.2
Ringing ratio            0.254   0.378
Excursions               2       2
=======================  ======  ======

The loop settles well inside the sequencer's default wait of 4 us, but the start-up peak is 79 mV
higher and the ringing larger than before.

6.4 Link model at the fast corner
=================================

The model bench, which stopped on unsettled responses with attempt 5, was run as

``AALSPUR_WORKERS=2 signoff sim -j 1 --samples 0 signoff/aalspur.toml model --corner fast``

and the former design's run was made with one worker (AALSPUR_WORKERS=1), so that it could
share the cores with the other runs. Neither run stopped on an unsettled response. The next
table compares the main printed figures.

===========================  =======  =======
Figure                       Before   After
===========================  =======  =======
margin_mv                    -57.256  -57.174
margin_ui                    -0.15    -0.15
eye_height_mv                -42.220  -42.113
aggressor1_eye_loss_mv       16.769   16.778
aggressor2_eye_loss_mv       16.982   16.855
a_ratio                      0.9683   0.9780
margin_ideal_mv              -1.615   -0.386
ideal_gap_mv                 55.64    56.788
main_step_mv_24              305.73   305.69
emphasis_step_mv_24_pe3      148.02   149.49
window_e0_l0_ui              0.3030   0.3008
===========================  =======  =======

The early delays and steps and the serialiser edges agree to the printed digits, the aggressor
peaks move by 0.01 mV at most, and every window is 0.002 UI shorter. Over the last 8 UI of 96 the stored responses move by at
most 0.161 % of the main step (the main step itself) in both runs, and the emphasis, aggressor
and edge-term responses by 0.008 % or less, against 1 %. Rows model_margin_voltage and
model_margin_time stay missed, by no more than before, and the early-step rows stay met
(17.35 to 17.99 ps).

6.5 Output stage levels
=======================

The ``txdc`` bench was run as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER``

at the slow and fast corners. The next table compares the row figures, each the worse of the
two temperatures.

=====================  ============  ============  ============  ============
Figure                 Slow before   Slow after    Fast before   Fast after
=====================  ============  ============  ============  ============
Swing (mVppd)          288.4         288.4         338.0         337.9
Common mode (V)        0.5729        0.5724        0.6269        0.6281
boost0 (dB)            -0.2226       -0.2236       -0.1930       -0.1936
boost3 (dB)            5.427         5.431         3.371         3.371
Boost step (dB)        1.335         1.335         0.868         0.867
Tail Vds (V)           0.1554        0.1555        0.2345        0.2349
Pad edge (ps)          39.21         39.11         37.65         37.66
=====================  ============  ============  ============  ============

Every row that ``txdc`` holds is met at the slow corner, and at the fast corner only boost_max
is missed, at the same 3.371 dB as before.

6.6 Run times
=============

The next table gives the CPU time of each run after the change, user and system together.

================================  =======
Run                               CPU (s)
================================  =======
``cmfb_loop``, typical            53
``cmfb_loop``, slow               57
``cmfb_loop``, fast               60
``cmfb_loop``, ss_bcs at 125 C    33
``cmfb_start``, fast              136
``model``, fast                   872
``txdc``, slow                    599
``txdc``, fast                    576
================================  =======

The runs after the change are recorded at commit 07efe7c and those before it at commit
7fc0f85, where the ``model`` run took 999 s of CPU. The mismatch samples and the ``lane`` bench were not
run, and neither were the other crossings of ``make crossed``. The clean-clone CI run on commit 10bd200 then
ran every row with this amplifier and printed the same loop errors and phase margins.
