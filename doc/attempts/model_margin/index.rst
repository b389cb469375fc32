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

The records are listed in the next table, in the order of their numbers.

=======  =========================================================  ==========================
Record   Title                                                      Kind
=======  =========================================================  ==========================
1        Ideal-driver bound on the model rows                       analysis
2        Transistor block runs with the first window table          attempt on the design
3        Late line shortened below 0.98 UI at the slow corner       attempt on the design
4        Edge terms of the committed preset in the model            correction of the model
5        Serial edge timing from the serialiser run                 correction of the model
=======  =========================================================  ==========================
