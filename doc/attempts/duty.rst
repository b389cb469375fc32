=======================================================
Attempts on rows duty and duty_mismatch (width_diff_ps)
=======================================================

The rows hold the difference of alternate bit widths at the pads on 1010 within 12 ps,
after correction with the code that the logic finds, with the bench clock at 46 % duty,
at every corner and over eight mismatch samples. The ``duty`` bench (schematic, two
words of 31 bits, widths over 18 whole bits) splits the difference into a clock part,
which changes sign with the word, and an edge part, which does not. Before the attempts
below the bench read 40.8 ps at typical, 54.1 ps at the slow corner and 14.1 ps at the fast
corner, with edge parts of 38 and 49 ps at typical and slow, and 4 to 75 ps over the samples.
Each attempt is kept with what was changed, the figure reached and the run that gave it.
The rows stay open in ``signoff/pending``.

1. Last serialiser stage rebalanced
===================================
The data devices of each mux branch were made twice their select devices and the output
driver 2.4u/4.3u, so that rising and falling serial edges take the same delay from ck at
every corner (see Rise and fall delays of the last stage, in the design notes). The
serial net's share of the edge part went from +17.4, +22.9 and +7.1 ps to +1.2, -0.2 and
-1.4 ps at typical, slow and fast (scratch decks cut from the bench's pattern deck). The
``duty`` bench at typical then read an edge part of 13.7 ps and width_diff_ps 17.6 ps
(run ``duty_typ_after``, ``signoff sim signoff/aalspur.toml duty --corner typical -j 1
--samples 0``). The slow and fast corners and the samples were not run before the CI run.
The change is kept.

2. Matched four-stage delay lines
=================================
Four matched starved stages in the replica, early and late lines, tried for the emphasis
window (attempt 5 on row boost_max), brought the lines' own rise and fall difference to 3 to
11 ps, but cost 2 dB of boost at the slow corner and were not kept. The duty bench was not
run on them.

Next
====

The largest share left is the replica delay's first starved stage (+18.5 ps at typical and
+30.7 ps at the slow corner, and -17.7 ps in one mismatch sample), then the true and
complement split (+10.3 and +17.6 ps). A main path in which every data edge passes one
rising and one falling transition in each stage, such as complementary lines that form dp
and dn, would cancel both.
