==================================
2. Cascodes biased from two diodes
==================================

This attempt is recorded in the design notes (Loop error at the amplifier's range end). The
amplifier's gain was only 36 at ss, 125 C, set by the pair's output conductance. Cascodes biased
from two diodes to ground, fed from a mirror leg, were added to the amplifier.

They gave a loop error of -2.9 to +2.6 mV, but the fixed cascode gate latched the amplifier off
in the ``txdc`` start-up run at ss, -40 C, where the pads rise to 0.9 V. The sense side then
stops conducting, the feed leg follows it, and the common mode stayed at 0.93 V. The cascodes
were not kept.

The trial circuits were not committed, the record gives neither the command line nor the points
of the loop error runs, and the attempt is recorded at commit 08c5c4a.
