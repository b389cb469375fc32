===================================
8. Boost on the weaker transition
===================================

This record changes the measurement, not the design. The figures of attempts 1 to 7 and 9 are
the mean of the rising and the falling transition, as ``txdc`` read boost until then. The bench
now prints each transition and the row takes the weaker one. Nothing in the circuits was
changed.

The bench was run at the three corners and both temperatures as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml txdc --corner CORNER --at temp=T``

at commit f8406ca (schematic, 130 bits at pe_cur 3), and the figures are recorded at commit
bd55c97.

The next table gives the boost of each transition and the row's figure at each point.

============  ==========  ==========  ==========
Point         Rising      Falling     boost3
============  ==========  ==========  ==========
ff, -40 C     3.57 dB     3.33 dB     3.33 dB
ff, 125 C     3.51 dB     3.31 dB     3.31 dB
tt, -40 C     5.31 dB     5.22 dB     5.22 dB
tt, 125 C     4.97 dB     4.76 dB     4.76 dB
ss, -40 C     5.67 dB     5.57 dB     5.57 dB
ss, 125 C     5.50 dB     5.66 dB     5.50 dB
============  ==========  ==========  ==========

The falling transition is the weaker one at the fast and typical corners, so the row now misses
by 1.7 dB at the fast corner and by 0.24 dB at typical 125 C.
