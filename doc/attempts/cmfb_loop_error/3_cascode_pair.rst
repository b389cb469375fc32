=====================================
3. Cascode pair on the input pair
=====================================

This attempt is recorded in the design notes (Loop error at the amplifier's range end). A
cascode pair (8u/0.5u) was put on the input pair, with its gate one Vgs of a 1u/4u diode above
the tail node and fed through 100 kohm of rppd from VDD, and the loads were narrowed to 7u/4u.

The ``cmfb_loop`` bench (schematic, small-signal) read -2.67 to +2.72 mV with 55.3 to
74.8 degrees of phase margin over the six points, so the row was met, and the start-up peak was
0.69 to 0.73 V. The cascode pair was not kept, because the specification names a
five-transistor amplifier, and a cascoded one is a change of the architecture that needs its
own review first.

The trial circuits were not committed, the record gives no command line, and the attempt is
recorded at commit 08c5c4a.
