===========================================================
Attempts on rows model_margin_voltage and model_margin_time
===========================================================

The rows hold the link model's margins at 1e-12 on the 24-inch channel at the slow corner,
with both aggressors at their worst phases: at least 5 mV beyond the 10 mV sensitivity over
the 0.15 UI aperture (``model.margin_mv``), and at least 0.1 UI beyond the aperture at 10 mV
(``model.margin_ui``). Every figure in these records is a model estimate (peak distortion,
0.5 mV rms noise, 1.5 ps rms random jitter, 7.03 sigma) built from schematic block runs or
from an ideal driver, and the model simulates no bits unless a lane run is named.

The first record is the analysis that bounds both rows. It finds them out of reach within
the specified currents, so they stay printed as unmet with their best figures, -34.4 mV and
-0.150 UI at the slow corner in the clean-clone CI run at commit 23d7254 (recorded at commit
fcb8cf6), and both stay open in ``signoff/pending``. The records that follow are the attempts
made on the design and on the model, one to a file, each with what was changed, the figure
reached and the command and commit of its runs.

Records 2 and 4 hold higher voltage margins (-19.7 mV, and -23.5 mV without the edge terms).
They were taken before the model's corrections of records 4 and 5, which followed a model eye
38.9 % above the lane's transistor eye at the slow corner (design review findings, B10), so they
are not compared with the later figures. The preset runs (``make presets``) also print higher
slow-corner margins, -28.3 mV on the schematic at commit 9e7f29c and -34.5 mV with the output
stage extracted at commit 046a57a, but they choose presets on the step model alone (listed as
``preset_edge_terms``) and are not row figures. The latest figures, with the output stage extracted, come from
the clean-clone CI run on commit 7481617 (``.ci/run``, that is ``signoff run
signoff/aalspur.toml``). At the slow corner they read -38.65 mV and -0.150 UI, with an
emphasis-to-main ratio a of 1.021, at which the ideal driver at the corner's own main step
reaches -3.4 mV and -0.090 UI (-5.3 mV and -0.150 UI at a = 1), a gap of 35.3 mV. A second
clean-clone run on commit 47673c7 printed the same row figures.

The records are listed in the next table, in the order of their numbers.

======  ========================  ====================================================  =======================
Record  File                      Title                                                 Kind
======  ========================  ====================================================  =======================
1       1_ideal_driver_bound.rst  Ideal-driver bound on the model rows                  analysis
2       2_first_window_table.rst  Transistor block runs with the first window table     attempt on the design
3       3_late_line.rst           Late line shortened below 0.98 UI at the slow corner  attempt on the design
4       4_edge_terms.rst          Edge terms of the committed preset in the model       correction of the model
5       5_serial_edge_timing.rst  Serial edge timing from the serialiser run            correction of the model
======  ========================  ====================================================  =======================
