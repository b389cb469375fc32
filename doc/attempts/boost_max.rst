=====================================
Attempts on row boost_max (boost3_db)
=====================================

The row holds the pad boost at pe_cur 3 at 5 dB or more at every corner and at -40 and
125 C. Boost is the centre-half mean (0.25 to 0.75 UI) of the first UI after a transition
out of a settled run, over that run's settled level, so an emphasis window shorter than
about 0.75 UI at the pad loses boost. Every figure below is from the ``txdc`` bench
(schematic, one emphasis pattern per pe_cur setting into the 24-inch channel), run as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER``

with ``--at temp=-40,125`` from attempt 2 on, since the corners' own temperatures are
one of those two. The bench takes its window codes from the 24-inch preset of the preset
package. Each attempt is kept with what was changed, the figures reached and the commit
of its runs. Where the tree that was run is not a commit, the attempt says so and names
the commit that records it. The row stays open in ``signoff/pending``.

1. Window codes from the preset package
=======================================

The bench had its own codes (early 1, late 2). It now reads the 24-inch preset of the
package, which holds early 0 and late 3 in the working tree at this time (early 1 and
late 2 at the last commit). Nothing in the circuits was changed, and early 1 with late 2
was not run again. The runs, at the fast and slow corners, are recorded at commit 0c1ce6b.
Their tree was not a commit: the circuits of commit 19ec383, the bench of commit 0c1ce6b
and the preset that commit d108b0d later committed.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      2.84 dB     0.277 V
ff, 125 C      2.48 dB     0.290 V
ss, -40 C      5.58 dB     0.059 V
ss, 125 C      5.10 dB     0.144 V
=============  ==========  ==================

At early 0 and late 3 the tail_headroom row is already missed at the slow corner. Both N
emphasis tails fall to 0.06 V (0.14 V at 125 C) just before the second edge of a one-bit
pulse, where the closing window of the first edge meets the opening window of the second,
since the gate windows of these codes run past one UI at the slow corner.

2. Wider steering drives on both sides
======================================

The two-high stacks that release the dummies once a window gate has opened were
widened, the PMOS pull-ups of steer_p from 8u to 24u and the NMOS pull-downs of steer_n
from 3u to 9u, so the dummies let go of the tails sooner after the window opens. The
order is kept, because each release still waits for a window gate. The runs, at the
fast and slow corners, are recorded at commit 0c1ce6b. The wider steer_n pull-downs were
not committed.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      3.79 dB     0.221 V
ff, 125 C      3.81 dB     0.230 V
ss, -40 C      5.72 dB     0.027 V
ss, 125 C      5.70 dB     0.051 V
=============  ==========  ==================

The fast corner gained 1.0 to 1.3 dB. At the slow corner the dip at the one-bit pulse
grew, to 0.027 V on the N tails and 0.127 V on the P tails at -40 C, because a dummy
that lets go at the threshold of its window gate leaves the tail to a switch that is
itself only at threshold while the two window gates of the pulse cross.

3. Wider steering drive on the P side only
==========================================

The steer_n pull-downs went back to 3u and the steer_p pull-ups stayed at 24u. This is
the state left in the circuits. The runs, at the fast and slow corners, are recorded at
commit 0c1ce6b, which holds their circuits and bench. Their preset, early 0 and late 3, was
committed at d108b0d, so that commit's tree is the one run.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      3.49 dB     0.263 V
ff, 125 C      3.31 dB     0.268 V
ss, -40 C      5.69 dB     0.043 V
ss, 125 C      5.51 dB     0.106 V
=============  ==========  ==================

Against attempt 1 the boost rose at every point (0.65 and 0.83 dB at the fast corner),
and the tail dip at the one-bit pulse grew less than in attempt 2. The lowest tails are
still the N emphasis tails at that pulse, so the faster P handover moves the pad and
with it the N switches' drains. The P emphasis tails, which kept 0.198 V at ss, -40 C in
attempt 1, now fall to 0.124 V where a window opens, so the faster release also costs
P headroom. The fast corner is still 1.5 dB short.

4. Starved late line in block decks
===================================

Three forms of the late line were run in a scratch deck (the early line at code 0 and
the late line at every code, each output on a fixed capacitor, a 20 uA bench bias, isolated
edges and a 1010 run) at ss, 125 C and ff, -40 C, and none went into the ``txdc`` bench.
The original three-stage line gives line windows (late less early delay) of 0.595 UI fast
and 0.877 UI slow at late code 3.

=====================================================  ==============  ==============
Form                                                   Late 3, fast    Late 3, slow
=====================================================  ==============  ==============
Three stages, as drawn                                 0.595 UI        0.877 UI
Two stages, 13.5 fF plate load, snap-through devices   0.759 UI        1.247 UI
Two stages, twice the MOS ramp load, snap-through      0.922 UI        1.268 UI
Two stages, MOS ramp load as drawn, snap-through       0.648 UI        0.943 UI
=====================================================  ==============  ==============

The snap-through devices (a stacked pair from the ramp to each rail, gated by the stage's
input and by its restoring inverter) were meant to finish each ramp once it has crossed,
but at the slow corner late code 3 still came out 61 to 79 ps shorter in a 1010 run than
after an isolated edge with the larger loads. The starved part did not track better than
the fixed part. The plate load is 10 % larger at the slow corner and 10 % smaller at the
fast corner, and the code 0 legs (375 uA a stage) are limited by the switches, so with
twice the MOS load that code's late delay spans 286 ps from fast to slow against 244 ps
before. Removing a stage gained little, because the early line's one stage already spans
120 ps between the corners and the window is the difference of the two lines. A window
that tracks needs early and late lines of the same stages and load, with the codes set
by current alone. The late line was left as drawn. The scratch decks were not committed,
and the attempt is recorded at commit 0c1ce6b.

5. Matched lines, buffered window gates and steering from the window
=====================================================================

The early, late and replica lines were rebuilt around the same four starved
stages and loads, so that the window is the difference of two leg currents
alone, with every second ramp running the other way so that rising and falling
data edges see the same stages. pe_gates took d_e and d_l through equal
inverters, and its steering drives followed the window itself (d_e against
d_l) one stage ahead of the window gates, releasing only once a window gate of
the other side had opened. The window gates opened through wide series devices
and closed through narrow parallel ones, so that two windows of one bridge
overlap where d_e and d_l change together. The lines took a new reference from
the bias block, the gate-source voltage of a 10u/1u NMOS over 12.5 kohm of rppd,
in place of the bandgap unit. Late legs of 30, 25, 21 and 18 units were run
first, then 27, 22, 18 and 16 units, both at early 0 and late 3, as

``signoff sim -j 2 --samples 0 signoff/aalspur.toml txdc --corner fast``

The cells of this attempt were not committed, and the runs are recorded at commit
5012b83.

=====================  ==========  ==========  ==================
Point                  Late legs   boost3      Tail Vds
=====================  ==========  ==========  ==================
ff, -40 C              30 to 18    2.76 dB     0.286 V
ff, 125 C              30 to 18    3.15 dB     0.298 V
ff, -40 C              27 to 16    4.58 dB     0.275 V
ff, 125 C              27 to 16    4.65 dB     0.162 V
ss, -40 C              27 to 16    3.80 dB     0.060 V
ss, 125 C              27 to 16    3.51 dB     0.056 V
=====================  ==========  ==========  ==================

The ``txdc`` bench could not be run at the slow corner. The four stages put the pad about 1.2
ns behind the serial data at ss, -40 C, so the last boosted window of the pe_cur 0 to 2
patterns, which end four bits after their last transition, reached past the end of the run. The
slow rows above are scratch runs of the bench's own pe_cur 3 run (``txdc.emphasis``, 130 bits)
at the slow process with the kit's corner libraries, not committed. Widening the release edges
of the steering inverters gave 3.83 dB and 0.060 V at ss, -40 C.

The fast corner gained 1.1 to 1.3 dB, and boost0 stayed at -0.76 and -0.79 dB
there. The slow corner lost 1.9 to 2.0 dB against attempt 3, and the N emphasis
tails still fall to 0.06 V at the one-bit pulses, where the window at ss, -40 C
is 0.95 UI and the steering pulse between two windows is too short to turn the
N dummies on. The emphasis current at the pad reached only 80 to 90 % of its
fast-corner peak at ss, -40 C and opened 0.15 to 0.3 UI after the main crossing
in scratch pad runs, so the window gates and the steering of this attempt cost
boost at the slow corner. The matched lines did track the process: with a fixed
20 uA bias the line window at late 3 was 0.844 UI at ff, -40 C and 0.892 UI at
ss, 125 C. They did not track the temperature (1.381 UI at ss, -40 C and 0.659 UI
at ff, 125 C), and the new reference brought ss, -40 C only to 0.955 UI against
0.646 UI at ff, -40 C. None of this attempt was kept, and the circuits are as in
attempt 3.

6. Replica rising edge held back
================================

The circuits of attempt 3 were kept, with one change in the replica. The ``dly``
bench (with the lines fed from the bias block) showed that a rising data edge opened
the window later against the main path than a falling one, by 11.8 ps at the fast
corner and 32.2 ps at the slow corner (``align_rf_ps_e0``). A 1.5u pull-up in place of
4u in the replica's first gate-delay inverter turned this into -15.4 and -19.1 ps
(scratch ``dly`` runs), and 2.5u, between the two, was run in the ``txdc`` bench at the
fast and slow corners (early 0, late 3). The ``dly`` figures come from the bench of commit
5012b83. The ``txdc`` runs took the circuits of commit 9ab810a with the 2.5u pull-up, which
was not committed, and they are recorded at commit 5012b83.

=============  ==========  ==================  ==========
Point          boost3      Tail Vds            boost0
=============  ==========  ==================  ==========
ff, -40 C      3.46 dB     0.263 V             -0.710 dB
ff, 125 C      3.28 dB     0.268 V             -0.716 dB
ss, 125 C      5.52 dB     0.105 V             -1.122 dB
=============  ==========  ==================  ==========

The boost moved by 0.03 dB or less against attempt 3, and boost0 at ss, 125 C by
+0.03 dB. At ss, -40 C the start-up run stopped on a time step too small at the
replica's bias leg (``xtx.xrep.leg``, 53 ns, while the bias block starts), so that
point gave no figures. The change was undone, and the typical corner was not run.

7. Line bias locked to the clock period, block level
=====================================================

A new block, ``window_lock`` (see the design notes, Line bias locked to the clock
period), sets the lines' bias from the 625 MHz clock through replica lines at early 0
and late 3, an XNOR window detector and a five-transistor amplifier on a hold
capacitance. It was not put into txdrv, the lane or the ``txdc`` bench, so this attempt
has no boost figure. Its bench, ``window_lock``, runs the lock with the real dly_early
and dly_late cells (each main line loaded by pe_gates, as in the ``dly`` bench), the
clock through 50 ohm and a 2u/4u buffer with 40 ps edges, and isolated data edges at
late codes 3, 2, 1 and 0 after 450 ns of lock. A second copy of the lines in the same
deck takes the bias block's 20 uA, as in the lane. Every figure is schematic, one
transient of 530 ns a point, run as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml window_lock --corner CORNER --at temp=T``

with ``--at vdd=1.14`` added for the last row, on the block and bench of commit e8041be,
which records them.
The table gives the line window at late 3 (mean of an isolated rising and falling
edge) on the bias block and on the lock, the lock's detector reading, its bias and
its settling from the end of power-down to within 1 % of the final bias.

=================  ==================  ============  ========  =======  ========
Point              Late 3, bias block  Late 3, lock  Detector  Bias     Settling
=================  ==================  ============  ========  =======  ========
typical, 27 C      0.769 UI            0.925 UI      0.881 UI  11.9 uA  275 ns
ff, -40 C          0.599 UI            0.917 UI      0.873 UI  7.1 uA   307 ns
ff, 125 C          0.585 UI            0.883 UI      0.819 UI  6.0 uA   178 ns
ss, -40 C          1.073 UI            0.932 UI      0.930 UI  26.5 uA  240 ns
ss, 125 C          0.981 UI            0.949 UI      0.923 UI  20.0 uA  225 ns
ff, 1.14 V, 125 C  0.653 UI            0.912 UI      0.837 UI  7.3 uA   191 ns
=================  ==================  ============  ========  =======  ========

The window at late 3 stays within 0.88 to 0.95 UI at every point, against 0.59 to 1.07 UI on
the bias block, and below 1 UI at the slow corner at both temperatures. The divider that sets
the target was chosen from the typical run of an earlier cut, and the lock settles in 178 to
307 ns. The block draws 0.51 to 0.58 mA of its own, and each run took 550 to 590 CPU seconds.
The earlier cuts of the block, with their failures, are in the design notes (Line bias locked
to the clock period). The ``txdc`` bench was not run. The gate windows of the ``dly`` bench run
0.11 to 0.22 UI longer than the line window (design notes, Window above one UI at the slow
corner), so the one-bit pulse at the slow corner may still need a lower target once the block
is in the transmitter.

Next
====

The one-bit pulse at the slow corner needs the gate windows of early 0 and late 3 below
one UI, or a crossing of the two window gates of one bridge that keeps a switch on. The
fast corner needs the window to track. Matched starved lines track the process at one
temperature but not the temperature, because a starved stage's delay follows the
threshold of its restoring inverter, so a window held to the UI needs a replica line
locked to the clock period. Such a lock also sets the lines' latency, which the
``txdc`` patterns limit to about 1.1 ns at the slow corner.

Attempt 7 holds the line window at late 3 to the clock period at block level. Putting
the block into the transmitter needs a 625 MHz clock port on ``tx`` (the lane's
``ck2``), the lines' ibn taken from the block in place of the bias block (whose ibn_l
output then feeds the block's reference), and in every bench that instantiates ``tx``
(``txdc``, ``rl``, ``cmfb_loop`` and ``linkruns``) a clock and about 0.35 us of lock
before the data, or a hold node set from a settled run. The block's own current must
be cut or budgeted beside the late line's 0.5 mA.

Boost on the weaker transition
==============================

The figures of attempts 1 to 7 are the mean of the rising and the falling transition, as
``txdc`` read boost until then. The bench now prints each transition and the row takes the
weaker one. Nothing in the circuits was changed. Runs of
``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --at temp=T``
at commit f8406ca (schematic, 130 bits at pe_cur 3) read as follows.

============  ==========  ==========  ==========
Point         Rising      Falling     boost3
============  ==========  ==========  ==========
ff, -40 C     3.57 dB     3.33 dB     3.33 dB
ff, 125 C     3.51 dB     3.31 dB     3.31 dB
tt, -40 C     5.31 dB     5.22 dB     5.22 dB
tt, 125 C     4.97 dB     4.76 dB     4.76 dB
ss, -40 C     5.67 dB     5.57 dB     5.57 dB
ss, 125 C     5.50 dB     5.66 dB     5.50 dB
============  ==========  ==========  ==========

The falling transition is the weaker one at the fast and typical corners, so the row now
misses by 1.7 dB at the fast corner and by 0.24 dB at typical 125 C.
