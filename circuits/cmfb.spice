* ==============================================================================
* cmfb.spice  Five-transistor common-mode feedback amplifier
* ==============================================================================

* Junction areas: one finger as = ad = W*0.34u and ps = pd = 2*(W+0.34u).
* With ng fingers (even) as = ad = W*0.17u and ps = pd = W + ng*0.34u.

* The tail is the bias block's 20 uA PMOS output (Xout_cm), which drives the
* tail port directly, so the cell holds the pair and the mirror load.

.subckt cmfb vcm_sense vref tail vcmfb vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* Sense input on the diode side, so vcmfb rises with vcm_sense.
* Wide and split into fingers for weak inversion, so the common source stays
* below 1.06 V at ss, -40 C and leaves the bias source 80 mV. The n-well sits
* on VDD because its body effect raises Vsg most where the common source is
* lowest (ss, 125 C), which keeps the reference side saturated up to 0.85 V.
xin_sense mirror vcm_sense tail vdd sg13_lv_pmos w=64u l=2u ng=8
+ as=10.88p ad=10.88p ps=66.72u pd=66.72u
xin_ref   vcmfb  vref      tail vdd sg13_lv_pmos w=64u l=2u ng=8
+ as=10.88p ad=10.88p ps=66.72u pd=66.72u

* ------------------------------------------------------------------------------
* Mirror load
* ------------------------------------------------------------------------------

* The balanced output is one NMOS Vgs, so it moves with the trim gate's need
* over process, temperature and supply, and the loop error (that gap over the
* gain) stays within 2 mV at the three corners.
xload_d   mirror mirror vss vss sg13_lv_nmos w=2u l=6u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_o   vcmfb  mirror vss vss sg13_lv_nmos w=2u l=6u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* The line's 164 pF of common-mode capacitance is the dominant pole. The
* series RC makes the amplifier flat at gm x 16.5 kohm above its zero near
* 0.9 MHz, so the loop crosses unity at 2.0 to 6.2 MHz as an integrator, well
* below the line's quarter-wave resonance near 60 MHz.
xzero vcmfb comp vss rppd w=1u l=64u
xcomp comp  vss      cap_cmim w=85u l=85u

.ends cmfb
