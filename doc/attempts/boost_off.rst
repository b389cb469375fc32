=====================================
Attempts on row boost_off (boost0_db)
=====================================

The row holds the pad boost at pe_cur 0 within 1 dB. Attempts 1 to 4 were judged by the
first txdc bench, which divided the peak of the first UI by the mean of the eighth bit of
an 8-bit run (schematic, one run of 144 bits per setting), and read 1.1 to 3.2 dB over the
corners and both temperatures. Boost is now the centre-half mean of the first UI after a
transition out of a settled run, over that run's settled level. Each attempt below is kept
with what was changed, the figure reached and the command and commit of the run that gave
it. Where the tree that was run is not a commit, the attempt says so and names the commit
that records it. Attempt 6 meets the row at both temperatures of every corner on the
schematic.

1. Inverter-driven N switches
=============================
The main N switches were driven from local inverters of the opposite gate, so that the N
switch of each side turns on before the P switch turns off. The txdrv block bench (ideal
gate drives with the pre-driver's edges) gave boost0 0.34 dB at ss, -40 C, but the pad
edge grew to 56 ps at the slow corner against the 50 ps row and the gp load to 164 to
169 fF. Reverted. The block bench is ``benches/txdrv.sp``, run directly with ngspice on the
reverted cell, which was not committed, and the attempt is recorded at commit fde729b.

2. Decoupling on the main tail nodes
====================================
A 36u x 36u cap_cmim on each main tail node, same block bench: boost0 0.96 dB at ss,
-40 C, pad edge about 59 ps. Reverted for the edge, not committed, and recorded at commit
fde729b.

3. Catch devices in the dead zone
=================================
A source follower from VDD onto the N tail node, block bench: boost0 0.61 dB at ss,
-40 C, but at ss, 125 C it leaked enough in steady state to push the common mode to
0.629 V, and the edge reached 51.5 ps. A NOR-gated catch device, and series catch pairs
gated by gp and gn (integrated txdc deck at typical), left boost0 at 1.94 dB against
1.92 dB. Reverted, not committed, and recorded at commit fde729b.

4. Make-before-break emphasis steering
======================================
Steering drives from pe_gates that lead the window gates removed the emphasis handover
gap (tail_vds_min 0.24 V at typical). Integrated txdc bench: boost0 2.07 dB at typical,
2.23 dB at ss, 125 C and 1.35 dB at ff, -40 C, against 2.05, 2.22 and 1.28 dB before. Kept
for the tail headroom. boost0 peaks about 50 ps after the main edge, so its cause is the
main bridge: near the gp and gn crossing both switches of each side are off and the main
tails store charge that comes back from the pads. The steering drives are those of commit
5e3999f, and the ``txdc`` runs (``signoff sim signoff/aalspur.toml txdc --corner CORNER``,
other options not recorded) are recorded at commit fde729b.

5. Separate P and N main gate drives
====================================
The pre-driver now has four outputs. Each P-switch drive falls early and rises late, so
the two P gates cross low (0.11 to 0.15 V at the slow corner), and each N-switch drive
rises early and falls late, so the two N gates cross high (1.04 to 1.05 V), both within
10 ps of each other (``predrv`` block bench, schematic, 56 bits). The main bridge went
back to 3 mA in the same change. A scratch deck of the transmitter into the 24-inch channel
took boost as defined above from 96-bit runs (schematic, 292 bits at pe_cur 0, each rising
and falling transition out of a settled run). At ss, 125 C the dip of the main N tail at the
crossing fell from 100 mV to 12 mV, and the peak of the first UI from 1.30 to 0.94 times
the level two UI later, but boost0 went the other way.

=====================  ==========================  ==========================
Point                  Shared drives, 2.65 mA      Separate drives, 3 mA
=====================  ==========================  ==========================
tt, 27 C               not run                     -0.98 dB
ss, 125 C              -0.78 dB                    -1.09 dB
ss, -40 C              -0.64 dB                    -0.80 dB
=====================  ==========================  ==========================

The ``txdc`` bench at the slow corner (schematic, settled runs of 96 bits, one run per
setting) gives boost0 -1.14 dB at 125 C and -0.89 dB at -40 C for the separate drives, and
-0.63 to -0.60 dB at the fast corner. The separate-drive runs took the replica delay with
an added inverter pair that was being made at the same time, so the main edge also moved
against the emphasis window. Their tree was therefore not a commit: the separate drives of
commit d517d2f, which records the runs, with the replica delay that commit 061bbe1 later
committed. The ``predrv`` figures come from ``benches/predrv.sp`` of commit d517d2f, and the
scratch deck was not committed.

An ideal 2.95 mA current source with 30 ps edges and 300 fF besides each 200 fF pad,
through the same channel, reads
-0.63 dB at 27 C with a 100 ohm back-termination and -0.66 dB with 112 ohm, the slow
corner's value. The shared drives were close to that only because the charge stored at
the crossing came back as overshoot. With the crossing charge gone, a second loss shows:
at pe_cur 0 the emphasis tails are off, so their nodes float at the replica's mid level
between windows, and each window connects them to the pads through the emphasis switches.
At ss, 125 C the P tail nodes rise about 80 mV and the N tail nodes fall about 45 mV over
the window, drawing about 7 % of the differential level, which returns when the window
closes. With the emphasis switches and dummies cut to 1/40 of their width in a copy of the
netlist (a diagnostic only, whose level still moved 4 to 7 % over its last 8 UI), the same
deck read -0.22 dB at ss, 125 C. The ideal-source decks and the cut copy of the netlist were
scratch runs, not committed, recorded at commit d517d2f.

Steps named after attempt 5
===========================
The window gates of a bridge whose tail is off should not switch, or its tail node should
sit at the level of the pad that the window connects it to. The first needs an enable on
the window gates in pe_gates (one for each bridge). The second needs the replica to carry
the pad levels at pe_cur 0, for example a standing current of about 1.4 mA through its
100 ohm, which shifts the replica at the other settings.

Later changes that move boost0
==============================
Two changes aimed at other rows move boost0 a little (``txdc`` bench, schematic). The
switched hold capacitors between the emphasis tail nodes (attempts on row tail_headroom)
leave their switch junctions on the idle tail nodes at pe_cur 0 and lower boost0 by 0.012 to
0.016 dB. The pre-driver's higher load resistors lower the N gate crossing, so the main N tail
stores a little charge again and boost0 rises by 0.02 to 0.05 dB. With both, boost0 reads
-1.139 dB at ss, 125 C, -0.800 dB at ss, -40 C, -0.947 and -0.964 dB at typical and -0.716 and
-0.733 dB at the fast corner (``txdc`` at the three corners, on the circuits of commit
08c5c4a, which records the runs). Neither is a fix of the cause described above, and the
row stays open.

6. Window gates held closed at pe_cur 0
=======================================
The first of the steps named after attempt 5 was taken, with one enable for both bridges.
pe_gates holds its four window gates closed while pe1 and pe0 are both low, through one wide
rail device in the opening stacks of the P-switch gates and one in those of the N-switch
gates, whose shared nodes are tied to the far rail at pe_cur 0. At the other settings the
windows open 0.8 ps later at typical and 1.1 ps later at ss, 125 C (``dly`` bench, see
Window gates held closed at pe_cur 0 in the design notes). The idle tail nodes now stay on
the replica at pe_cur 0. The ``txdc`` bench (schematic, settled runs of 96 bits, one run per
setting, ``signoff sim signoff/aalspur.toml txdc --corner CORNER`` at the three corners on
the circuits of commit 6434fb7, which records the runs) reads the figures below, with boost0
before the change from the runs named above and the swing in mVppd.

=========  =========  =========  =======  =======  =======  =====  ===========  ========  =======
Point      Before     boost0     boost1   boost2   boost3   Swing  Common mode  Tail Vds  Edge
=========  =========  =========  =======  =======  =======  =====  ===========  ========  =======
ss, -40 C  -0.800 dB  -0.411 dB  1.90 dB  3.99 dB  5.63 dB  290.2  0.570 V      0.161 V   33.4 ps
ss, 125 C  -1.139 dB  -0.449 dB  1.72 dB  3.84 dB  5.56 dB  288.4  0.570 V      0.172 V   37.3 ps
tt, -40 C  -0.947 dB  -0.409 dB  1.49 dB  3.48 dB  5.26 dB  314.1  0.600 V      0.207 V   30.8 ps
tt, 125 C  -0.964 dB  -0.412 dB  1.26 dB  3.14 dB  4.85 dB  311.5  0.599 V      0.229 V   34.6 ps
ff, -40 C  -0.716 dB  -0.405 dB  0.70 dB  2.07 dB  3.43 dB  337.9  0.629 V      0.240 V   29.1 ps
ff, 125 C  -0.733 dB  -0.404 dB  0.64 dB  2.00 dB  3.35 dB  334.9  0.629 V      0.256 V   32.3 ps
=========  =========  =========  =======  =======  =======  =====  ===========  ========  =======

Against a ``txdc`` run at the slow corner of the circuit before the change (the tree of commit
89d6675, boost0 -0.803 and -1.142 dB), boost1 to boost3 moved by less than 0.01 dB, the swing
by 0.1 mVppd and the tail headroom by 0.001 V or less, the pad edge grew by 0.28 and 0.62 ps,
and the common mode fell by 3 and 6 mV. The smallest step between settings is now boost1 less
boost0, 1.05 to 1.11 dB at the fast corner. boost0 reads -0.40 to -0.45 dB at every point, a
little above the -0.63 dB of the ideal current source, so the row is met on the schematic at
both temperatures of every corner. A first cut whose shared nodes floated at pe_cur 0 read
-0.45 dB at typical, 125 C and stopped on a time step too small at ss, -40 C (not committed).
These runs carried a PMOS-input CMFB amplifier that was later taken out, which accounts for the
common-mode shift. The clean-clone CI run at commit 23d7254 (recorded at commit fcb8cf6), with
the NMOS-pair amplifier and the complementary main-path lines, read boost0 -0.41 to -0.45 dB at
every corner and both temperatures.
