=================================
2. Matched four-stage delay lines
=================================

Four matched starved stages in the replica, early and late lines, tried for the emphasis window
(attempt 5 on row boost_max), turned every second ramp the other way, so each data edge met two
rising and two falling ramps. The lines' own rise and fall difference fell to 3 ps at ff, -40 C
and 5 to 11 ps at ss, -40 C (design notes, Rising and falling edges through the lines), but the
lines cost 2 dB of boost at the slow corner and were not kept.

The ``duty`` bench was not run on them, so this attempt has no figure on the row. The lines were
not committed, and the attempt is recorded at commit 313170c.
