=====================================
4. Duty filters held where they train
=====================================

The pattern decks of the ``duty`` bench started the duty filters from the operating point with
the bench clock low, so one filter sat at ground and the other at the supply. Through its 78 kOhm
resistor each filter then drew up to 15 uA from its clock for the whole 12.4 ns run and cut the
ck high time by 0.42 ps at typical, and the 25 ps step took a further 0.69 ps (design notes, Lane
clock against the code table). The decks now start both filters at half the supply, where the
search leaves them, and take a 10 ps step. This corrects the bench, and the circuits are those
of the attempt before.

The eight samples at typical were run as

``signoff sim -j 4 signoff/aalspur.toml duty --corner typical``

(schematic with the output stage extracted, 62 bits of the lane a sample) on the tree of commit
aa14a92 with the bench change, which is committed after it. The nominal run reads 1.82 ps
(4.10 ps before), with a clock part of -0.46 ps and an edge part of -1.36 ps. The samples read
2.8 to 15.2 ps, and four exceed 12 ps (12.1, 13.8, 15.0 and 15.2 ps), against 3.3 to 14.8 ps
before. Their edge parts span -10.5 to +12.8 ps and their clock parts -6.7 to +6.2 ps, at kept
codes 11 to 19, so the mismatch of the starved lines and of the last stage's branches still sets
the row.
