=====================================================
2. Transistor block runs with the first window table
=====================================================

Schematic block runs at the slow corner (``model`` bench, main and emphasis steps over 101 UI,
five settings) with the main bridge at 2.65 mA, the first late line and DCC code 9 gave an
eye at 1e-12 of -5.7 mV, margin_mv -19.7 mV and margin_ui -0.15 UI at the best preset
(pe_cur 3, early 0, late 3). The emphasis current's window was 0.79 UI at the pad against
1.14 UI at the gates, and code 9 left 36.8 ps of high-time error after the DCC was rebuilt.
Re-running the model on the same responses by hand, with the duty error set to 6 ps and the
window set to its gate value, gave +14.8 mV and 0.16 UI, which names the two levers.

The run was the ``model`` bench (``benches/model.py``) at the slow corner, whose command line
was not recorded. Its tree was not committed as such. The main bridge at 2.65 mA and the first
late line are those of commit 14f2b13, and the run is recorded at commit 19ec383. The re-run
by hand was a scratch run of the link model, not committed.
