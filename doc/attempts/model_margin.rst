===========================================================
Attempts on rows model_margin_voltage and model_margin_time
===========================================================

The rows hold the link model's margins at 1e-12 on the 24-inch channel at the slow corner,
with both aggressors at their worst phases: at least 5 mV beyond the 10 mV sensitivity over
the 0.15 UI aperture (``model.margin_mv``), and at least 0.1 UI beyond the aperture at 10 mV
(``model.margin_ui``). Every figure below is a model estimate (peak distortion, 0.5 mV rms
noise, 1.5 ps rms random jitter, 7.03 sigma) built from schematic block runs or from an
ideal driver. The model simulates no bits. Both rows stay open in ``signoff/pending``.

1. Ideal current-mode driver through the channel
================================================
The model was fed with an ideal 3 mA current-mode driver behind the 100 ohm back-termination
and 200 fF pads (41 ps pad edge), the 24-inch channel and both aggressors, with a = 1 and a
one-UI window. Eye height at 1e-12 was 11.45 mV, margin_mv -2.87 mV and margin_ui -0.064 UI.
Each aggressor takes 17.3 mV at its worst phase, and without them the eye is 46.1 mV. A
window of 1.1 UI gave +1.5 mV and 0.026 UI, and an emphasis ratio of 1.2 (beyond the 3 mA
bridge) gave +17.9 mV and 0.18 UI. A 260-bit ngspice run of the same ideal driver matched
the model's waveform within 0.08 mV. Neither row is reached by an ideal driver within the
specified currents and a window below one UI.

2. Transistor block runs with the first window table
====================================================
Schematic block runs at the slow corner (``model`` bench, main and emphasis steps over 101 UI,
five settings) with the main bridge at 2.65 mA, the first late line and DCC code 9 gave an
eye at 1e-12 of -5.7 mV, margin_mv -19.7 mV and margin_ui -0.15 UI at the best preset
(pe_cur 3, early 0, late 3). The emphasis current's window was 0.79 UI at the pad against
1.14 UI at the gates, and code 9 left 36.8 ps of high-time error after the DCC was rebuilt.
Re-running the model on the same responses by hand, with the duty error set to 6 ps and the
window set to its gate value, gave +14.8 mV and 0.16 UI, which names the two levers.

3. Late line shortened below 0.98 UI at the slow corner
=======================================================
The late line's legs were set so that the longest gate window stays below 0.98 UI at the
slow corner with early code 0 (120, 64, 44 and 35 units). The model window at early 0,
late 3 fell from 0.797 UI (first try, legs 88, 50, 35 and 27) to 0.694 UI, and margin_mv
at the slow corner from -35.8 to -51.8 mV on those block runs. The window that the model
needs near one UI at the pad cannot be reached by a longer late code without holding back
the next window in 1010 data, so the handover from the steering dummies to the emphasis
switches is the remaining lever (attempt 4, if any, in ``doc/attempts/boost_max.rst``).

4. Edge terms of the committed preset in the model
==================================================
The model's method was corrected, not the design. A lane run at the slow corner showed that
a lone bit's second edge loses part of its emphasis pulse where the window gates of two
edges overlap, and the model now adds the falling-edge and lone-bit terms measured at the
committed preset (pe_cur 3, early 0, late 3). The ``model`` bench at the slow corner
(schematic block runs with three more runs for the terms, DCC code 6, no bits simulated)
gives an eye of -15.2 mV at 1e-12, margin_mv -29.7 mV and margin_ui -0.150 UI, against
-9.1 mV, -23.5 mV and -0.150 UI from the same block runs without the terms. Terms measured
in the same way for late codes 2 and 1 (early 0) give margin_mv -36.2 mV and -49.0 mV, so
the shorter windows lose less to the terms (2.3 and 1.4 mV against 6.2 mV) but more through
their weaker boost, and the committed preset stays the best of the three. These two runs
were scratch runs of the bench's edge-term decks on the ``model`` bench's block responses.

5. Serial edge timing from the serialiser run
=============================================
The model's method was corrected, not the design. The model placed odd bits a fixed
high-time error after their slots, from a duty run that holds the last serialiser stage's
inputs still. It now takes a table of edge offsets by parity, bit k-2 and bit k from a
run of the serialiser alone on the lane's words (see Serialiser timing from a block run,
in the design notes), which reproduces the lane's serial edges within 1.4 ps rms at the
slow corner. The ``lane`` bench at the slow corner (run ``lane_slow_block``, schematic
block runs, DCC code 6, preset pe_cur 3, early 0, late 3) gives margin_mv -39.5 mV and
margin_ui -0.150 UI, against -29.7 mV and -0.150 UI on the duty run's grid. The table
places every edge at its worst history, and edges that follow a changed input of the
last stage start 10 to 16 ps late at the slow corner. On the same responses, with each
entry replaced by its parity's mean the model gives -34.4 mV, and with every edge on the
slot grid -28.9 mV (margin_ui -0.150 UI in both), so the serialiser's timing costs
10.6 mV and the rest of the gap lies in the transmitter's responses.
