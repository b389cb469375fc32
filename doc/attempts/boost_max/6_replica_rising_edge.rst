=================================
6. Replica rising edge held back
=================================

The circuits of attempt 3 were kept, with one change in the replica. The ``dly`` bench (with
the lines fed from the bias block) showed that a rising data edge opened the window later
against the main path than a falling one, by 11.8 ps at the fast corner and 32.2 ps at the slow
corner (``align_rf_ps_e0``). A 1.5u pull-up in place of 4u in the replica's first gate-delay
inverter turned this into -15.4 and -19.1 ps (scratch ``dly`` runs), and 2.5u, between the two,
was run in the ``txdc`` bench.

The ``dly`` figures come from the bench of commit 5012b83. The ``txdc`` bench was run at the
fast and slow corners (early 0, late 3) as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --at temp=-40,125``

(schematic, boost taken as the mean of the two transitions). These runs took the circuits of
commit 9ab810a with the 2.5u pull-up, which was not committed, and they are recorded at commit
5012b83.

The next table gives boost3, the smallest tail Vds and boost0 at each point that ran.

=============  ==========  ==================  ==========
Point          boost3      Tail Vds            boost0
=============  ==========  ==================  ==========
ff, -40 C      3.46 dB     0.263 V             -0.710 dB
ff, 125 C      3.28 dB     0.268 V             -0.716 dB
ss, 125 C      5.52 dB     0.105 V             -1.122 dB
=============  ==========  ==================  ==========

The boost moved by 0.03 dB or less against attempt 3, and boost0 at ss, 125 C by +0.03 dB. At
ss, -40 C the start-up run stopped on a time step too small at the replica's bias leg
(``xtx.xrep.leg``, 53 ns, while the bias block starts), so that point gave no figures. The
change was undone, and the typical corner was not run.
