===================================
1. Last serialiser stage rebalanced
===================================

The data devices of each mux branch were made twice their select devices and the output driver
2.4u/4.3u, so that rising and falling serial edges take the same delay from ck at every corner
(design notes, Rise and fall delays of the last stage). The serial net's share of the edge part
went from +17.4, +22.9 and +7.1 ps to +1.2, -0.2 and -1.4 ps at typical, slow and fast (scratch
decks cut from the bench's pattern deck). The change is kept.

The ``duty`` bench at typical then read an edge part of 13.7 ps and width_diff_ps 17.6 ps
(``signoff sim signoff/aalspur.toml duty --corner typical -j 1 --samples 0`` on the circuits of
commit 169e8c1, recorded at commit 313170c). The mismatch samples were not run on this change
alone. The next clean-clone CI run, whose figures are recorded at commit dc19f41 and whose tree
the record does not name, read 8.5 to 43.9 ps over the 8 samples at typical, against 4 to
75 ps before the attempts.
