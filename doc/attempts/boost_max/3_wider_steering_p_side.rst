===========================================
3. Wider steering drive on the P side only
===========================================

The steer_n pull-downs went back to 3u and the steer_p pull-ups stayed at 24u. This is the state
left in the circuits.

The bench was run at the fast and slow corners as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --at temp=-40,125``

(schematic, boost taken as the mean of the two transitions). The runs are recorded at commit
0c1ce6b, which holds their circuits and bench. Their preset, early 0 and late 3, was committed at
d108b0d, so that commit's tree is the one run.

The next table gives boost3 and the smallest tail Vds at each point.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      3.49 dB     0.263 V
ff, 125 C      3.31 dB     0.268 V
ss, -40 C      5.69 dB     0.043 V
ss, 125 C      5.51 dB     0.106 V
=============  ==========  ==================

Against attempt 1 the boost rose at every point (0.65 and 0.83 dB at the fast corner), and the
tail dip at the one-bit pulse grew less than in attempt 2. The lowest tails are still the N
emphasis tails at that pulse, so the faster P handover moves the pad and with it the N switches'
drains. The P emphasis tails, which kept 0.198 V at ss, -40 C in attempt 1, now fall to 0.124 V
where a window opens, so the faster release also costs P headroom. The fast corner is still
1.5 dB short.
