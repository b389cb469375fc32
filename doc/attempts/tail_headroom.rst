==================================================
Attempts on row tail_headroom (tail_vds_min_v)
==================================================

The row holds the smallest Vds of the six output-stage tails at 0.15 V or more over every
boosted bit at pe_cur 3, crossing included, at -40 and 125 C. The window of each bit opens
0.5 UI before its pad crossing and closes 0.25 UI after the bit. Every figure below is from
schematic runs into the 24-inch channel, run as

``signoff sim signoff/aalspur.toml txdc --corner CORNER --at temp=-40,125 -j 2 --samples 0``

or from a scratch copy of the ``txdc`` pe_cur 3 deck with a shorter pattern (12 zeros, 8 ones,
the bench's 14 mixed bits and 6 zeros, 40 bits at ss, 1.14 V, -40 C), which probes the window
gates and the steering drives as well, which was not committed. The bench takes early 0 and
late 3 from the preset package. Every attempt is recorded at commit 08c5c4a, and each names the
circuits that its runs took. Earlier work on the same dips is in the design notes (Emphasis
handover gap, Make-before-break steering, Emphasis tails collapse at a one-bit pulse).

1. Starting point
=================
At early 0 and late 3 the gate windows run past one UI at the slow corner. In a one-bit
pulse the early edge of the second transition closes the first window before the late edge
of the first transition opens the second one, so all four window gates of a bridge are low
or high together for about 90 ps at ss, -40 C. The steering drives turn the dummies on only
after the closing gate has crossed the threshold of their idle-switch input, so the tails have
no path. The N emphasis tails fall from 0.25 V to 0.043 V, and the P tails reach 0.12 V of
Vsd at an earlier single bit. The ``txdc`` bench at the slow corner, on the circuits of
commit 9ab810a with an amplifier that later latched at ss, -40 C (so only the 125 C point
counts), gives 0.105 V at ss, 125 C. The scratch deck gives 0.043 V at -40 C.

2. Capacitor between the tail nodes, unswitched
===============================================
A cap_cmim between the P and N tail nodes of each bridge gives the two tails a path for
their current while every switch and dummy is off, whatever the gate timing. Scratch deck
at ss, -40 C:

=================  ==============  ================
Capacitor          N tail min      P tail Vsd min
=================  ==============  ================
0.6 pF, 1.3 pF     0.135 V         0.200 V
1.0 pF, 2.1 pF     0.153 V         0.215 V
=================  ==============  ================

The first value of each pair is on the 1 mA bridge. The P tails gain more than the N tails,
because the P dummies turn on within about 40 ps of the gap and hold the far plate. At
pe_cur 0 a bare capacitor would be charged from the pads in every window, which is the
loss that already sets boost_off, so it was not run in the bench.

3. Capacitor switched by the bridge enable
==========================================
An NMOS switch (20u and 40u, gated by pe0 and pe1) puts each capacitor between the N tail
and the capacitor's low plate, so the capacitor floats at the settings that leave its
bridge off. With 1.0 pF and 2.1 pF the scratch deck gave 0.154 V. The ``txdc`` bench at the
slow corner, run twice on the same circuits (the second time with the guided operating
point), gave the figures below. These capacitors were not committed.

=============  ==========  ==========  ==========  ==========  =========
Point          Tail Vds    boost0      boost1      boost3      swing
=============  ==========  ==========  ==========  ==========  =========
ss, -40 C      0.155 V     -0.836 dB   1.88 dB     5.60 dB     289.5
ss, 125 C      0.171 V     -1.162 dB   1.72 dB     5.53 dB     287.7
=============  ==========  ==========  ==========  ==========  =========

Against the circuit without capacitors, boost0 moved by less than 0.02 dB, boost3 by
-0.08 dB at -40 C, and boost1 and boost2 by about -0.15 dB at -40 C.

4. Larger switched capacitors
=============================
1.4 pF and 2.9 pF (31u and 44u squares) gave 0.160 V in the scratch deck. The in-window
level of the N tails is itself only 0.19 to 0.22 V at ss, -40 C after a boosted low pad,
so a larger capacitor buys little more. The ``txdc`` bench at the three corners gave the
figures below (swing in mVppd). Its circuits were those of commit 08c5c4a without that
commit's pre-driver loads, which came afterwards.

=============  ==========  ==========  ==========  ==========
Point          Tail Vds    boost0      boost3      swing
=============  ==========  ==========  ==========  ==========
ss, -40 C      0.161 V     -0.836 dB   5.64 dB     289.5
ss, 125 C      0.172 V     -1.162 dB   5.58 dB     287.7
tt, -40 C      0.240 V     -0.993 dB   5.28 dB     313.7
tt, 125 C      0.259 V     -0.996 dB   4.88 dB     311.1
ff, -40 C      0.276 V     -0.745 dB   3.43 dB     337.6
ff, 125 C      0.288 V     -0.757 dB   3.37 dB     334.7
=============  ==========  ==========  ==========  ==========

The open switches leave their junctions on the
idle tail nodes at pe_cur 0, which lowers boost0 by 0.012 to 0.016 dB (-0.993 against
-0.981 dB at typical, -40 C, in a copy of the pe_cur 0 deck without the capacitors).

5. Smaller switches
===================
Switches of 20u and 10u halved the boost0 shift (-0.988 dB at typical, -40 C) but left the
N tails at 0.146 V in the scratch deck, because the switch resistance (about 40 ohm) is then
comparable with the capacitor's 35 ohm over a 100 ps gap. Not kept.

Attempt 4 is the state left in the output stage. The pre-driver's load resistors were raised
afterwards for its current budget, which lowers its N crossing. With both changes the row reads
0.161 and 0.172 V at the slow corner, 0.207 and 0.229 V at typical and 0.242 and 0.256 V at the
fast corner (``txdc`` at the three corners on the circuits of commit 08c5c4a), where the
typical and fast minimum is now the main N tail at the crossing. The row is met at every point
run, with 11 mV of margin at ss, -40 C. The gap itself is set by the window timing, so more
margin returns once the slow corner's windows stay below one UI.
