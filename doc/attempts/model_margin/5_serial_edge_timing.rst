==============================================
5. Serial edge timing from the serialiser run
==============================================

The model's method was corrected, not the design. The model placed odd bits a fixed
high-time error after their slots, from a duty run that holds the last serialiser stage's
inputs still. It now takes a table of edge offsets by parity, bit k-2 and bit k from a
run of the serialiser alone on the lane's words (design notes, Serialiser timing from a
block run), which reproduces the lane's serial edges within 1.4 ps rms at the slow corner.
The ``lane`` bench at the slow corner (schematic block runs, DCC code 6, preset pe_cur 3,
early 0, late 3) gives margin_mv -39.5 mV and margin_ui -0.150 UI, against -29.7 mV and
-0.150 UI on the duty run's grid. The table places every edge at its worst history, and
edges that follow a changed input of the last stage start 10 to 16 ps late at the slow
corner. On the same responses, with each entry replaced by its parity's mean the model
gives -34.4 mV, and with every edge on the slot grid -28.9 mV (margin_ui -0.150 UI in
both), so the serialiser's timing costs 10.6 mV and the rest of the gap lies in the
transmitter's responses.

The ``lane`` bench was run at the slow corner as
``signoff sim signoff/aalspur.toml lane --corner slow`` on the method of commit 877d28a,
which records it. The two variants of the table were model runs on that run's responses,
not committed. The ``model`` bench of the clean-clone CI run at commit 23d7254 (recorded
at commit fcb8cf6) read -34.4 mV and -0.150 UI at the slow corner.
