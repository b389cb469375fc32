=======================================================
7. Line bias locked to the clock period, block level
=======================================================

A new block, ``window_lock`` (design notes, Line bias locked to the clock period), sets the
lines' bias from the 625 MHz clock through replica lines at early 0 and late 3, an XNOR window
detector and a five-transistor amplifier on a hold capacitance. It was not put into txdrv, the
lane or the ``txdc`` bench, so this attempt has no boost figure.

Its bench, ``window_lock``, runs the lock with the real dly_early and dly_late cells (each main
line loaded by pe_gates, as in the ``dly`` bench), the clock through 50 ohm and a 2u/4u buffer
with 40 ps edges, and isolated data edges at late codes 3, 2, 1 and 0 after 450 ns of lock. A
second copy of the lines in the same deck takes the bias block's 20 uA, as in the lane. Every
figure is schematic, one transient of 530 ns a point, run as

``signoff sim -j 1 --samples 0 signoff/aalspur.toml window_lock --corner CORNER --at temp=T``

with ``--at vdd=1.14`` added for the last row, on the block and bench of commit e8041be, which
records them.

The next table gives the line window at late 3 (mean of an isolated rising and falling edge) on
the bias block and on the lock, the lock's detector reading, its bias and its settling from the
end of power-down to within 1 % of the final bias.

=================  ==================  ============  ========  =======  ========
Point              Late 3, bias block  Late 3, lock  Detector  Bias     Settling
=================  ==================  ============  ========  =======  ========
typical, 27 C      0.769 UI            0.925 UI      0.881 UI  11.9 uA  275 ns
ff, -40 C          0.599 UI            0.917 UI      0.873 UI  7.1 uA   307 ns
ff, 125 C          0.585 UI            0.883 UI      0.819 UI  6.0 uA   178 ns
ss, -40 C          1.073 UI            0.932 UI      0.930 UI  26.5 uA  240 ns
ss, 125 C          0.981 UI            0.949 UI      0.923 UI  20.0 uA  225 ns
ff, 1.14 V, 125 C  0.653 UI            0.912 UI      0.837 UI  7.3 uA   191 ns
=================  ==================  ============  ========  =======  ========

The window at late 3 stays within 0.88 to 0.95 UI at every point, against 0.59 to 1.07 UI on the
bias block, and below 1 UI at the slow corner at both temperatures. The divider that sets the
target was chosen from the typical run of an earlier cut, and the lock settles in 178 to 307 ns.
The block draws 0.51 to 0.58 mA of its own, and each run took 550 to 590 CPU seconds. The
earlier cuts of the block, with their failures, are in the design notes (Line bias locked to
the clock period).

The ``txdc`` bench was not run. The gate windows of the ``dly`` bench run 0.11 to 0.22 UI longer
than the line window (design notes, Window above one UI at the slow corner), so the one-bit
pulse at the slow corner may still need a lower target once the block is in the transmitter.
