=======================================
Attempts on row boost_max (boost3_db)
=======================================

1. Row and limit
================

The specification asks for pre-emphasis boost in four monotonic settings from 0 to at least
5 dB, taken as the ratio of transition to steady amplitude at the pad, on transistors at each
corner. Row boost_max holds the boost at pe_cur 3 (``txdc.boost3_db``) at 5 dB or more at every
corner and at -40 and 125 C. Boost is the centre-half mean (0.25 to 0.75 UI) of the first UI
after a transition out of a settled run, over that run's settled level, so an emphasis window
shorter than about 0.75 UI at the pad loses boost. Since commit f8406ca the ``txdc`` bench
prints the rising and the falling transition apart and the row takes the weaker one. Earlier
figures, in attempts 1 to 7 and 9, are the mean of the two.

2. Best and latest figures
==========================

The latest figures, with the output stage extracted, come from the clean-clone CI run on commit
7481617 (``.ci/run``, that is ``signoff run signoff/aalspur.toml``, 130 bits at pe_cur 3 a
point). On the weaker transition, the falling one, boost3 reads 3.37 to 3.44 dB at the fast
corner and 4.74 dB at typical 125 C, so the row misses at both. The slow corner reads 5.43 to
5.50 dB. A second clean-clone run on commit 47673c7 printed the same row figures.

These are also the best figures on the row's present reading. The schematic runs read on the
weaker transition, those of record 8 at commit f8406ca and the clean-clone CI runs that followed
before the output stage was drawn (design review findings, T4), gave 3.31 to 3.33 dB at the fast
corner and 4.76 dB at typical 125 C. The earlier attempts read the mean of the two transitions,
which lay about 0.05 to 0.12 dB above the weaker one in the runs of record 8, so their figures
are not compared with the row's. On that reading the highest fast-corner figures came from
design states that were undone. Attempt 5 read 4.58 to 4.65 dB at the fast corner but 3.51 dB at
ss, 125 C, and attempt 9 read 4.80 to 4.84 dB at the fast corner with the tails at 0.124 V at
ss, -40 C and boost0 at -1.209 dB. Neither ran the typical corner. The row stays open in
``signoff/pending``.

3. Why the row is missed
========================

The window at the pad is shorter than the gate window. The emphasis current reaches the pad
only after the steering dummies let go, which waits for a window gate to open, and the current's
window is 98 ps (fast), 142 ps (typical) and 199 ps (slow) shorter than its gate crossings on the
24-inch channel (design notes, Emphasis window shorter than its gate crossings). When the late
legs were last set, the gate windows of the ``dly`` bench at early 0 and late 3 were 0.734 UI at
the fast corner and 1.143 UI at the slow corner, and the window at the pad in a scratch deck of
lane transmitters was 0.532, 0.659 and 0.826 UI at the fast, typical and slow corners (design
notes, Window above one UI at the slow corner). The late line has three starved stages and the
early line one, so two stages of switch and inverter delay stay in the window and grow 1.8 times
from the fast to the slow corner. Where the window is long the row is met, as the slow corner
shows.

A longer late code does not help. At the slow corner the gate windows of early 0 and late 3
already run past one UI, where the window gates of a one-bit pulse cross (row tail_headroom,
now held by the tail hold capacitors) and pe_gates holds back the next window in 1010 data. The
window must therefore track the process and the temperature. Matched starved lines track the
process at one temperature but not the temperature, because a starved stage's delay follows the
threshold of its restoring inverter (attempt 5). A replica line locked to the clock period holds
the line window at late 3 to 0.88 to 0.95 UI at block level (attempt 7), but it is not in the
transmitter. The design review finds that the 98 to 199 ps handover stays outside such a loop,
and that the block as it stands would shorten the slow corner's window from 0.981 to 0.949 UI,
starve the early line to 6 to 7 uA at the fast corner and add 0.51 to 0.58 mA and a load on the
625 MHz clock (design review findings, T3).

No record bounds this row by analysis, as the ideal-driver bound does for the model rows. Every
attempt with a boost figure stayed short of 5 dB at the fast corner, and the records name two
steps that have not been taken. The handover is to be made inside the final stage of pe_gates,
make before break by a few picoseconds with skewed drivers (design review findings, T2 and V2,
listed as ``emphasis_handover``). A locked bias, if still needed after that, locks a replica that
includes pe_gates and a switch-and-dummy pair, with the main-path lines on the same bias (T3,
listed as ``window_lock_integration``). Putting the block into the transmitter needs a 625 MHz
clock port on ``tx`` (the lane's ``ck2``), the lines' ibn taken from the block, and in every
bench that instantiates ``tx`` (``txdc``, ``rl``, ``cmfb_loop`` and ``linkruns``) a clock and
about 0.35 us of lock before the data, or a hold node set from a settled run. The block's own
current must be cut or budgeted beside the late line's 0.5 mA, and the lock also sets the lines'
latency, which the ``txdc`` patterns limit to about 1.1 ns at the slow corner.

4. Records
==========

The records are listed in the next table, in the order of their numbers, each with the commit
that records its runs. Attempt 9 comes from the design notes and was made between attempts 4
and 5.

======  ===============================  =================================================================  =========================  ===========
Record  File                             Title                                                              Kind                       Recorded at
======  ===============================  =================================================================  =========================  ===========
1       1_preset_window_codes.rst        Window codes from the preset package                               attempt on the codes       0c1ce6b
2       2_wider_steering_both_sides.rst  Wider steering drives on both sides                                attempt on the design      0c1ce6b
3       3_wider_steering_p_side.rst      Wider steering drive on the P side only                            attempt on the design      0c1ce6b
4       4_starved_late_line.rst          Starved late line in block decks                                   attempt in block decks     0c1ce6b
5       5_matched_lines.rst              Matched lines, buffered window gates and steering from the window  attempt on the design      5012b83
6       6_replica_rising_edge.rst        Replica rising edge held back                                      attempt on the design      5012b83
7       7_window_lock_block.rst          Line bias locked to the clock period, block level                  attempt at block level     e8041be
8       8_weaker_transition.rst          Boost on the weaker transition                                     change of the measurement  bd55c97
9       9_narrower_dummies.rst           Narrower steering dummies                                          attempt on the design      08c5c4a
10      10_window_gate_drivers.rst       Wider N window gate drivers                                        attempt on the design      bd29955
======  ===============================  =================================================================  =========================  ===========
