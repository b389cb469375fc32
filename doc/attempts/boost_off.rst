=====================================
Attempts on row boost_off (boost0_db)
=====================================

The row holds the pad boost at pe_cur 0 within 1 dB. The integrated txdc bench (schematic,
one run of 144 bits per setting) reads 1.1 to 3.2 dB over the corners and both
temperatures. Each attempt below is kept with what was changed, the figure reached and the
run that gave it. The row stays open in ``signoff/pending``.

1. Inverter-driven N switches
=============================
The main N switches were driven from local inverters of the opposite gate, so that the N
switch of each side turns on before the P switch turns off. The txdrv block bench (ideal
gate drives with the pre-driver's edges) gave boost0 0.34 dB at ss, -40 C, but the pad
edge grew to 56 ps at the slow corner against the 50 ps row and the gp load to 164 to
169 fF. Reverted.

2. Decoupling on the main tail nodes
====================================
A 36u x 36u cap_cmim on each main tail node, same block bench: boost0 0.96 dB at ss,
-40 C, pad edge about 59 ps. Reverted for the edge.

3. Catch devices in the dead zone
=================================
A source follower from VDD onto the N tail node, block bench: boost0 0.61 dB at ss,
-40 C, but at ss, 125 C it leaked enough in steady state to push the common mode to
0.629 V, and the edge reached 51.5 ps. A NOR-gated catch device, and series catch pairs
gated by gp and gn (integrated txdc deck at typical), left boost0 at 1.94 dB against
1.92 dB. Reverted.

4. Make-before-break emphasis steering
======================================
Steering drives from pe_gates that lead the window gates removed the emphasis handover
gap (tail_vds_min 0.24 V at typical). Integrated txdc bench: boost0 2.07 dB at typical,
2.23 dB at ss, 125 C and 1.35 dB at ff, -40 C, against 2.05, 2.22 and 1.28 dB before. Kept
for the tail headroom. boost0 peaks about 50 ps after the main edge, so its cause is the
main bridge: near the gp and gn crossing both switches of each side are off and the main
tails store charge that comes back from the pads.

Next
====
Separate gate drives for the main P and N switches, timed so that the incoming switch of
each type conducts before the outgoing one lets go, would give each main tail a path at
every instant. That changes the pre-driver from two outputs to four.
