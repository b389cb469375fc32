=================================
3. Complementary main-path lines
=================================

The replica delay was rebuilt as two matched lines that share the bias legs. The dp line takes
the serial net through an inverter and the dn line through a pass gate, and each line has a
buffer, a starved stage with its restoring inverter, the gate-delay pair, a pre stage and an
output inverter. On every data edge one line's ramp rises while the other's falls, so the
starved stage's rise and fall difference no longer reaches dp - dn, and a mismatch between the
two lines is halved in dp - dn (design notes, Complementary lines in the main-path delay). The
input inverter's NMOS is 1.6u and the leg 28 units. The change is kept.

The eight samples at typical were run as

``signoff sim -j 2 --samples 8 signoff/aalspur.toml duty --corner typical``

(schematic, 62 bits of the lane a sample) on the circuits of commit ecfb2a8, which records the
run. They read 5.7 to 14.9 ps against 8.5 to 43.9 ps before the change, and three exceed 12 ps
(13.6, 13.8 and 14.9 ps).

Their edge parts span -10.8 to +9.2 ps and their clock parts -8.6 to +3.8 ps, at kept codes 11
to 19. Each line's starved stage still turns a few millivolts of threshold into picoseconds. In
scratch decks with ideal serial edges and five seeds, the replica's share of the width moved over
14.4 ps (-8.5 to +5.9 ps), against 31.7 ps over six seeds for the former cell. The nominal edge
part at typical (-4.4 ps) also leaves the samples little room on the negative side.

The clean-clone CI run that followed, at commit 23d7254 (recorded at commit fcb8cf6), with the
window gates held closed at pe_cur 0 as well, read 4.2 to 15.4 ps over the samples. The
clean-clone CI run on commit 7481617, with the output stage extracted, read 3.3 to 14.8 ps, with
four samples above 12 ps.
