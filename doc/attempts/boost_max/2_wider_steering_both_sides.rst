======================================
2. Wider steering drives on both sides
======================================

The two-high stacks that release the dummies once a window gate has opened were widened, the
PMOS pull-ups of steer_p from 8u to 24u and the NMOS pull-downs of steer_n from 3u to 9u, so the
dummies let go of the tails sooner after the window opens. The order is kept, because each
release still waits for a window gate.

The bench was run at the fast and slow corners as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --at temp=-40,125``

(schematic, early 0 and late 3, boost taken as the mean of the two transitions). The runs are
recorded at commit 0c1ce6b. The wider steer_n pull-downs were not committed.

The next table gives boost3 and the smallest tail Vds at each point.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      3.79 dB     0.221 V
ff, 125 C      3.81 dB     0.230 V
ss, -40 C      5.72 dB     0.027 V
ss, 125 C      5.70 dB     0.051 V
=============  ==========  ==================

The fast corner gained 1.0 to 1.3 dB against attempt 1. At the slow corner the dip at the
one-bit pulse grew, to 0.027 V on the N tails and 0.127 V on the P tails at -40 C, because a
dummy that lets go at the threshold of its window gate leaves the tail to a switch that is
itself only at threshold while the two window gates of the pulse cross. The steer_n pull-downs
went back to 3u (attempt 3).
