===================================================
4. Edge terms of the committed preset in the model
===================================================

The model's method was corrected, not the design. A lane run at the slow corner showed that
a lone bit's second edge loses part of its emphasis pulse where the window gates of two
edges overlap, and the model now adds the falling-edge and lone-bit terms measured at the
committed preset (pe_cur 3, early 0, late 3). The ``model`` bench at the slow corner
(schematic block runs with three more runs for the terms, DCC code 6, no bits simulated)
gives an eye of -15.2 mV at 1e-12, margin_mv -29.7 mV and margin_ui -0.150 UI, against
-9.1 mV, -23.5 mV and -0.150 UI from the same block runs without the terms. Terms measured
in the same way for late codes 2 and 1 (early 0) give margin_mv -36.2 mV and -49.0 mV, so
the shorter windows lose less to the terms (2.3 and 1.4 mV against 6.2 mV) but more through
their weaker boost, and the committed preset stays the best of the three.

The ``model`` bench was run at the slow corner as
``signoff sim signoff/aalspur.toml model --corner slow`` on the method of commit 877d28a,
which records it. The runs at late codes 2 and 1 were scratch runs of the bench's edge-term
decks on the same block responses, not committed.
