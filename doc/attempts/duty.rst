==========================================
Attempts on row duty (width_diff_ps)
==========================================

The row holds the difference of alternate bit widths at the pads on 1010 within 12 ps, after
correction with the code that the logic finds, with the bench clock at 46 % duty, at every
corner. The ``duty`` bench (schematic, two words of 31 bits, widths over 18 whole bits) splits
the difference into a clock part, which changes sign with the word, and an edge part, which does
not. Before the attempts below the bench read 40.8 ps at typical, 54.1 ps at the slow corner and
14.1 ps at the fast corner, with edge parts of 38 and 49 ps at typical and slow. Each attempt is
kept with what was changed, the figure reached and the command and commit of the run that gave
it. Row duty is met since attempt 3. The same changes, with their figures over the mismatch
samples, are recorded one to a file in the attempts on row duty_mismatch, which stays open.

1. Last serialiser stage rebalanced
===================================
The data devices of each mux branch were made twice their select devices and the output
driver 2.4u/4.3u, so that rising and falling serial edges take the same delay from ck at
every corner (see Rise and fall delays of the last stage, in the design notes). The
serial net's share of the edge part went from +17.4, +22.9 and +7.1 ps to +1.2, -0.2 and
-1.4 ps at typical, slow and fast (scratch decks cut from the bench's pattern deck). The
``duty`` bench at typical then read an edge part of 13.7 ps and width_diff_ps 17.6 ps
(``signoff sim signoff/aalspur.toml duty --corner typical -j 1 --samples 0`` on the circuits
of commit 169e8c1, recorded at commit 313170c). The slow and fast corners were not run before
the CI run. The change is kept.

2. Matched four-stage delay lines
=================================
Four matched starved stages in the replica, early and late lines, tried for the emphasis
window (attempt 5 on row boost_max), brought the lines' own rise and fall difference to 3 to
11 ps, but cost 2 dB of boost at the slow corner and were not kept. The duty bench was not
run on them. The lines were not committed, and the attempt is recorded at commit 313170c.

3. Complementary main-path lines
================================
The replica delay was rebuilt as two matched lines that share the bias legs. The dp line
takes the serial net through an inverter and the dn line through a pass gate, and each
line has a buffer, a starved stage with its restoring inverter, the gate-delay pair, a
pre stage and an output inverter. On every data edge one line's ramp rises while the
other's falls, so the starved stage's rise and fall difference no longer reaches
dp - dn (see Complementary lines in the main-path delay, in the design notes).

Every run of this attempt is recorded at commit ecfb2a8. With the input inverter at 2u/2u,
balanced in scratch decks that drive the last stage's driver from ideal 40 ps edges, and the
leg at 26 units (not committed), the ``duty`` bench read 3.85 ps at typical, 18.67 ps at the
slow corner and 4.90 ps at the fast corner. Pattern decks
of those runs with every node of the path saved showed that the replica still added 7 to
10 ps of edge part in the lane, where the serial edges are slower than in the scratch
decks. The inverter's NMOS was cut to 1.6u, tuned in scratch decks that drive the driver
with the lane's own y_n waveform at each corner, which gave 7.80, 7.28 and 9.37 ps (not
committed). The leg then went to 28 units to keep boost3 of the ``txdc`` bench at its former
value, and the bench read the figures below (each
``signoff sim -j 1 --samples 0 signoff/aalspur.toml duty --corner CORNER``, schematic,
62 bits of the lane, on the circuits of commit ecfb2a8).

The next table gives width_diff_ps with its clock and edge parts at the kept code, before
the change and after it. The slow and fast figures before the change are those of the
pending list, which were not run again.

=========  ====  ==========  =========  =========  ============  ============
Corner     Code  Before ps   After ps   Clock ps   Edge before   Edge after
=========  ====  ==========  =========  =========  ============  ============
Typical    17    16.61       6.76       -2.35      14.61         -4.42
Slow       13    30.3        8.30       -3.39      not run       +4.91
Fast       18    3.7         8.43       -0.33      not run       -8.10
=========  ====  ==========  =========  =========  ============  ============

Row duty is met at the three corners. The change is kept. The clean-clone CI run that
followed, at commit 23d7254 (recorded at commit fcb8cf6), with the window gates held closed at
pe_cur 0 as well, read 6.8, 7.9 and 8.8 ps at typical, slow and fast. The clean-clone CI run on
commit 7481617, with the output stage extracted, read 4.1, 6.0 and 8.1 ps.

Edge part left at the corners
=============================

The replica now adds a small edge part at every corner, and what is left at the corners
is added after dp and dn. The pre-driver, both bridges and the emphasis window add -8.7,
+2.6 and -10.8 ps at typical, slow and fast, and the early line's output alone has an
edge part of -12.6 to -25.5 ps, so a window that opens at the same time after rising and
falling data edges at every corner would narrow the spread.
