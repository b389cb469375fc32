========================
1. Trim device width
========================

This attempt is recorded in the design notes (Loop error at the amplifier's range end, and
Start-up time step at a 24u trim). With the trim device widened to 26.8u for the 3 mA bridge, the
``cmfb_loop`` bench read a loop error of 5.82 mV at ss, 125 C (3.48 mV at -40 C) and -3.55 to
-3.91 mV at the fast corner. The trim gate needs 0.70 V at ss, 125 C and 0.51 V at ff, -40 C,
because its 0.45 to 0.59 mA sits at a high current density and follows the NMOS threshold. Two
other widths were tried.

A 54u trim device brings the gate need to 0.43 to 0.53 V, but at ff, 125 C the amplifier output
then sits at 0.41 V, where the reference-side input leaves saturation, and the error reached
-20.8 mV. Phase margin fell to 40 degrees with the larger trim gm.

A 24u trim device, which split the loop error a little more evenly, stopped the ``txdc`` start-up
run at ss, -40 C with a time step too small 34 ns after the power-down release, while the bias
was still rising and the pads sat at 0 V. The 26.8u trim ran through, and so did the 24u trim
with method=gear, with rshunt = 1e12 or with a 1 ns ceiling. The cause was not found. The record
gives no loop error figure for this width.

Neither width was kept, and the trim stays at 26.8u. The trial circuits were not committed, the
record gives no command line for these runs, and both trials are recorded at commit 08c5c4a.
