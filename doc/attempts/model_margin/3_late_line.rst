========================================================
3. Late line shortened below 0.98 UI at the slow corner
========================================================

The late line's legs were set so that the longest gate window stays below 0.98 UI at the
slow corner with early code 0 (120, 64, 44 and 35 units). The model window at early 0,
late 3 fell from 0.797 UI (first try, legs 88, 50, 35 and 27) to 0.694 UI, and margin_mv
at the slow corner from -35.8 to -51.8 mV on those block runs. The window that the model
needs near one UI at the pad cannot be reached by a longer late code without holding back
the next window in 1010 data, so the handover from the steering dummies to the emphasis
switches is the remaining lever (see the attempts on row boost_max).

The runs were the ``model`` bench at the slow corner, whose command lines were not recorded.
The kept legs are those of commit 061bbe1, the first try was not committed, and both runs
are recorded at commit 19ec383.
