=====================================
Attempts on row boost_max (boost3_db)
=====================================

The row holds the pad boost at pe_cur 3 at 5 dB or more at every corner and at -40 and
125 C. Boost is the centre-half mean (0.25 to 0.75 UI) of the first UI after a transition
out of a settled run, over that run's settled level, so an emphasis window shorter than
about 0.75 UI at the pad loses boost. Every figure below is from the ``txdc`` bench
(schematic, one emphasis pattern per pe_cur setting into the 24-inch channel), run as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --out build/window/RUN``

with ``--at temp=-40,125`` from attempt 2 on, since the corners' own temperatures are
one of those two. The bench takes its window codes from the 24-inch preset of the preset
package. Each attempt is kept with what was changed, the figures reached and the run.
The row stays open in ``signoff/pending``.

1. Window codes from the preset package
=======================================

The bench had its own codes (early 1, late 2). It now reads the 24-inch preset of the
package, which holds early 0 and late 3 in the working tree at this time (early 1 and
late 2 at the last commit). Nothing in the circuits was changed, and early 1 with late 2
was not run again. Runs ``build/window/base_fast`` and ``build/window/base_slow``.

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
order is kept, because each release still waits for a window gate. Runs
``build/window/steer_fast`` and ``build/window/steer_slow``.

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
the state left in the circuits. Runs ``build/window/steerp_fast`` and
``build/window/steerp_slow``.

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
by current alone. The late line was left as drawn.

Next
====

The one-bit pulse at the slow corner needs the gate windows of early 0 and late 3 below
one UI, or a crossing of the two window gates of one bridge that keeps a switch on. The
fast corner needs the window to track, which needs the matched early and late lines
above.
