=========================================
1. Window codes from the preset package
=========================================

The ``txdc`` bench had its own window codes (early 1, late 2). It now reads the 24-inch preset
of the preset package, which held early 0 and late 3 in the working tree at this time (early 1
and late 2 at the last commit). Nothing in the circuits was changed, and early 1 with late 2 was
not run again.

The bench was run at the fast and slow corners as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER``

(schematic, one emphasis pattern per pe_cur setting into the 24-inch channel, boost taken as
the mean of the rising and the falling transition). The runs are recorded at commit 0c1ce6b.
Their tree was not a commit. It held the circuits of commit 19ec383, the bench of commit 0c1ce6b
and the preset that commit d108b0d later committed.

The next table gives boost3 and the smallest tail Vds at each point.

=============  ==========  ==================
Point          boost3      Tail Vds
=============  ==========  ==================
ff, -40 C      2.84 dB     0.277 V
ff, 125 C      2.48 dB     0.290 V
ss, -40 C      5.58 dB     0.059 V
ss, 125 C      5.10 dB     0.144 V
=============  ==========  ==================

At early 0 and late 3 the tail_headroom row is already missed at the slow corner. Both N
emphasis tails fall to 0.06 V (0.14 V at 125 C) just before the second edge of a one-bit pulse,
where the closing window of the first edge meets the opening window of the second, since the
gate windows of these codes run past one UI at the slow corner.
