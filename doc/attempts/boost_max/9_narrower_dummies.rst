==============================
9. Narrower steering dummies
==============================

This attempt is recorded in the design notes (Tail hold across the window crossing) and was
made on the circuits of commit 08c5c4a, between attempts 4 and 5. The emphasis current reaches
the pad tens of ps after the window gates open, because the dummies let go only after a window
gate has opened, and until then the switch and its dummy share the tail current. Narrower
dummies hand over sooner but lower the tails in the steering state and lower boost0. Two
variants were run, every dummy at half width and only the P dummies at half width.

The ``txdc`` bench was run at the slow and fast corners on the circuits of commit 08c5c4a with
the dummies changed (schematic, boost taken as the mean of the two transitions). The changed
dummies were not committed, the record gives no command line, and the runs are recorded at
commit 08c5c4a.

The next table gives each variant against the dummies as drawn. The figures of the dummies as
drawn are those of the ``txdc`` runs on the circuits of commit 08c5c4a (design notes, Load
resistors raised for the 6.0 mA budget).

=========================  ================  ==================  ==================
Figure                     Dummies as drawn  Every dummy halved  P dummies halved
=========================  ================  ==================  ==================
boost3, slow corner        5.57 to 5.63 dB   7.25 to 7.29 dB     6.31 to 6.33 dB
boost3, fast corner        3.36 to 3.44 dB   4.80 to 4.84 dB     4.00 to 4.02 dB
Tail Vds, ss, -40 C        0.161 V           0.124 V             0.152 V
boost0, ss, 125 C          -1.139 dB         -1.209 dB           -1.198 dB
=========================  ================  ==================  ==================

Both variants were undone, because boost0 got worse and the fast corner stayed below 5 dB. The
first also took the tails below the 0.15 V of row tail_headroom. The handover must come from
steering drives that release the dummies as the window gate opens.
