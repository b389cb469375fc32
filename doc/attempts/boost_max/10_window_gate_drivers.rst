=================================
10. Wider N window gate drivers
=================================

With the output stage extracted, the emphasis reaches half height at the pads 8.5 ps (rising
edge) and 24.7 ps (falling edge) later after its window gates open than with the schematic
stage. Scratch runs of the ``window_align`` bench traced this to the coupling between the
stage's gate drive lines, mostly on the N window gate nets, where g_np and g_nn carry 49 % more
capacitance at the stage's port than on the schematic (design notes, Emphasis delay in the
drawn stage). This attempt gave the final drivers of g_np and g_nn in pe_gates 1.5 times
their width (xg_np and xg_nn 4u to 6u on the closing side and 16u to 24u on the opening side,
and the shared xn_en from m=32 to m=48).

The ``txdc`` bench was run at the fast corner as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner fast``

with the output stage extracted, once with the wider drivers in place of the committed
pe_gates and once with the committed one. These runs took the circuits of commit bd29955, and
the wider drivers were not committed.

The next table gives boost3 on the weaker transition (the falling one at both points), boost0
and the smallest tail Vds at each point.

=======================  =========  =============
Figure                   Committed  Wider drivers
=======================  =========  =============
boost3, ff, -40 C (dB)   3.435      3.424
boost3, ff, 125 C (dB)   3.371      3.341
boost0, ff, -40 C (dB)   -0.183     -0.184
boost0, ff, 125 C (dB)   -0.193     -0.189
Tail Vds, ff, -40 C (V)  0.2345     0.2345
Tail Vds, ff, 125 C (V)  0.2500     0.2501
=======================  =========  =============

boost3 fell by 0.01 to 0.03 dB. The ``window_align`` bench put the emphasis 8.5 ps later at
typical (``align_ps_mid`` 29.8 against 21.3 ps) and 5.5 ps later at the fast corner (13.6
against 8.1 ps), because every window gate started later while the N gates' edges kept their
length. The change was undone, and the slow and typical corners of ``txdc`` were not run.
