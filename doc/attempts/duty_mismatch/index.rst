===================================================
Attempts on row duty_mismatch (width_diff_ps)
===================================================

1. Row and limit
================

The specification asks that alternate bit widths on a 1010 pattern differ by at most 12 ps,
after correction with the logic's code, with the bench clock at 46 % duty, on transistors. Row
duty_mismatch holds ``duty.width_diff_ps`` to that limit over 8 mismatch samples at typical. The
``duty`` bench (two words of 31 bits, widths over 18 whole bits) splits the
difference into a clock part, which changes sign with the word, and an edge part, which does
not. Row duty holds the same figure without mismatch at every corner and is met (attempts on
row duty).

2. Best and latest figures
==========================

The latest figures, with the output stage extracted, come from the clean-clone CI run on commit
7481617 (``.ci/run``, that is ``signoff run signoff/aalspur.toml``, 62 bits of the lane a
sample). The 8 samples read 3.3 to 14.8 ps, and four lie above 12 ps. A second clean-clone run
on commit 47673c7 printed the same row figures. The worst sample, 14.8 ps, is also the best
figure among the recorded runs. The schematic runs read 5.7 to 14.9 ps in attempt 3 at commit
ecfb2a8 (three above 12 ps) and 4.2 to 15.4 ps in the clean-clone CI run at commit 23d7254. With the duty filters held where they
train and a 10 ps step (record 4), the samples read 2.8 to 15.2 ps, four above 12 ps. The
row stays open in ``signoff/pending``.

3. Why the row is missed
========================

The samples differ in two parts. Their edge parts spanned -10.8 to +9.2 ps and their clock parts
-8.6 to +3.8 ps in the runs of attempt 3. By the kit's Pelgrom figures the main-path lines give
about 5.4 ps sigma of width (2.8 ps from the N starving source, 1.1 ps from the P source and
1.2 ps a ramp from the restoring inverter), and the last stage's select devices 1 to 1.5 ps
(design review findings, T9). A slow starved ramp turns a few millivolts of threshold or a few
percent of source current into picoseconds at the restoring inverter. The complementary lines
halve a mismatch between the two lines in dp - dn, but each line's own starved stage still moves
with mismatch, and the nominal edge part at typical (-4.4 ps) leaves the samples little room on
the negative side.

The last stage's two branches carry alternate bits, so a mismatch between them moves the
alternate widths with the word as a clock error does, and the filters on ck and ckb cannot see
it (design notes, Mismatch draws of the separate decks). The lane's ck also differs from the
code table's at the same code, by 1.0 ps of high time without mismatch and by 2.0 ps in one
sample, which was not probed further.

No record bounds this row by analysis. The records name steps that have not been taken. The
design review asks for starving sources at L = 1 um with the same width and a 3u/6u restoring
inverter in place of the MOS ramp loads, then the 8 samples again (T9), and for the duty to be
detected on the last stage's own branches or on a replica of them (T2). What is left at the
corners is added after dp and dn. The pre-driver, both bridges and the emphasis window add
-8.7, +2.6 and -10.8 ps at typical, slow and fast, and the early line's output alone has an edge
part of -12.6 to -25.5 ps, so a window that opens at the same time after rising and falling data
edges at every corner would narrow the spread. The samples also need a smaller spread from the
two starved stages (larger restoring inverters or source devices) and from the last stage's
branches, whose mismatch makes clock parts of up to 8.6 ps.

4. Records
==========

The records are listed in the next table, in the order of their numbers, each with the commit
that records its runs. The same changes are recorded at the three corners in the attempts on
row duty.

======  ==============================  ================================  ===========================  ===========
Record  File                            Title                             Kind                         Recorded at
======  ==============================  ================================  ===========================  ===========
1       1_last_stage_rebalanced.rst     Last serialiser stage rebalanced  attempt on the design        313170c
2       2_matched_four_stage_lines.rst  Matched four-stage delay lines    attempt, not run on the row  313170c
3       3_complementary_lines.rst       Complementary main-path lines     attempt on the design        ecfb2a8
4       4_filters_held.rst              Duty filters held where they      correction of the bench      aa14a92
                                        train
======  ==============================  ================================  ===========================  ===========
