* ==============================================================================
* cmfb.spice  Five-transistor common-mode feedback amplifier
* ==============================================================================

* Junction areas: one finger as = ad = W*0.34u and ps = pd = 2*(W+0.34u).
* With ng fingers (even) as = ad = W*0.17u and ps = pd = W + ng*0.34u.

.subckt cmfb vcm_sense vref ibn vcmfb vdd vss

* ------------------------------------------------------------------------------
* Tail, 20 uA
* ------------------------------------------------------------------------------

* Wide for a low saturation voltage. At ss the tail node falls to 0.12 V and
* the tail still passes 15 uA.
xdiode ibn  ibn vss vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail  tail ibn vss vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

* Sense input on the diode side, so vcmfb rises with vcm_sense.
* Long and near moderate inversion, so the tail node sits low enough to leave
* the reference-side device 0.3 V of Vds at ff, where vcmfb is lowest.
xin_sense mirror vcm_sense tail vss sg13_lv_nmos w=8u l=8u ng=2
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_ref   vcmfb  vref      tail vss sg13_lv_nmos w=8u l=8u ng=2
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Balanced output level (VDD less one Vsg) set near the middle of the
* 0.50 to 0.66 V that the trim gate needs over corners, because the loop
* error is that difference over the amplifier gain.
xload_d   mirror mirror vdd vdd sg13_lv_pmos w=10u l=4u ng=2
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_o   vcmfb  mirror vdd vdd sg13_lv_pmos w=10u l=4u ng=2
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* The line's 164 pF of common-mode capacitance is the dominant pole. The
* series RC makes the amplifier flat at gm x 25 kohm above its zero near
* 0.9 MHz, so the loop crosses unity at 1.4 to 4.4 MHz as an integrator, well
* below the line's quarter-wave resonance near 60 MHz.
xzero vcmfb comp vss rppd w=1u l=96u
xcomp comp  vss      cap_cmim w=70u l=70u

.ends cmfb
