======================================================================
5. Matched lines, buffered window gates and steering from the window
======================================================================

The early, late and replica lines were rebuilt around the same four starved stages and loads,
so that the window is the difference of two leg currents alone, with every second ramp running
the other way so that rising and falling data edges see the same stages. pe_gates took d_e and
d_l through equal inverters, and its steering drives followed the window itself (d_e against
d_l) one stage ahead of the window gates, releasing only once a window gate of the other side
had opened. The window gates opened through wide series devices and closed through narrow
parallel ones, so that two windows of one bridge overlap where d_e and d_l change together. The
lines took a new reference from the bias block, the gate-source voltage of a 10u/1u NMOS over
12.5 kohm of rppd, in place of the bandgap unit. Late legs of 30, 25, 21 and 18 units were run
first, then 27, 22, 18 and 16 units, both at early 0 and late 3.

The fast rows come from

``signoff sim -j 2 --samples 0 signoff/aalspur.toml txdc --corner fast``

(schematic, boost taken as the mean of the two transitions). The ``txdc`` bench could not be run
at the slow corner. The four stages put the pad about 1.2 ns behind the serial data at ss,
-40 C, so the last boosted window of the pe_cur 0 to 2 patterns, which end four bits after their
last transition, reached past the end of the run. The slow rows are scratch runs of the bench's
own pe_cur 3 run (``txdc.emphasis``, 130 bits) at the slow process with the kit's corner
libraries, not committed. The cells of this attempt were not committed, and the runs are
recorded at commit 5012b83.

The next table gives boost3 and the smallest tail Vds for each set of late legs.

=====================  ==========  ==========  ==================
Point                  Late legs   boost3      Tail Vds
=====================  ==========  ==========  ==================
ff, -40 C              30 to 18    2.76 dB     0.286 V
ff, 125 C              30 to 18    3.15 dB     0.298 V
ff, -40 C              27 to 16    4.58 dB     0.275 V
ff, 125 C              27 to 16    4.65 dB     0.162 V
ss, -40 C              27 to 16    3.80 dB     0.060 V
ss, 125 C              27 to 16    3.51 dB     0.056 V
=====================  ==========  ==========  ==================

Widening the release edges of the steering inverters gave 3.83 dB and 0.060 V at ss, -40 C.

The fast corner gained 1.1 to 1.3 dB, and boost0 stayed at -0.76 and -0.79 dB there. The slow
corner lost 1.9 to 2.0 dB against attempt 3, and the N emphasis tails still fall to 0.06 V at
the one-bit pulses, where the window at ss, -40 C is 0.95 UI and the steering pulse between two
windows is too short to turn the N dummies on. The emphasis current at the pad reached only 80
to 90 % of its fast-corner peak at ss, -40 C and opened 0.15 to 0.3 UI after the main crossing
in scratch pad runs, so the window gates and the steering of this attempt cost boost at the
slow corner.

The matched lines did track the process. With a fixed 20 uA bias the line window at late 3 was
0.844 UI at ff, -40 C and 0.892 UI at ss, 125 C. They did not track the temperature (1.381 UI
at ss, -40 C and 0.659 UI at ff, 125 C), and the new reference brought ss, -40 C only to
0.955 UI against 0.646 UI at ff, -40 C. None of this attempt was kept, and the circuits are as
in attempt 3.
