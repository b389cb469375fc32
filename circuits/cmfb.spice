* ==============================================================================
* cmfb.spice  Five-transistor common-mode feedback amplifier
* ==============================================================================

* Junction areas: one finger as = ad = W*0.34u and ps = pd = 2*(W+0.34u).
* With ng fingers (even) as = ad = W*0.17u and ps = pd = W + ng*0.34u.

.subckt cmfb vcm_sense vref ibn vcmfb vdd vss

* ------------------------------------------------------------------------------
* Tail mirror from the 20 uA bias
* ------------------------------------------------------------------------------

* The long, narrow pair leaves the tail node at 0.04 to 0.07 V, so the tail
* runs in triode (8 uA at ss, 125 C and 18 uA at ff, -40 C). Its current falls
* at ss and 125 C, which lifts the balanced level where the trim gate needs most.
xdiode ibn  ibn vss vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail  tail ibn vss vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

* Sense input on the diode side, so vcmfb rises with vcm_sense.
* Long for a low output conductance, which sets the gain in this kit. Kept
* narrow, because a wider pair raised its output conductance with its gm and
* lost gain at ff, 125 C, where vcmfb sits lowest.
xin_sense mirror vcm_sense tail vss sg13_lv_nmos w=4u l=14u ng=2
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_ref   vcmfb  vref      tail vss sg13_lv_nmos w=4u l=14u ng=2
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Balanced output level (VDD less one Vsg) set near the middle of the
* 0.50 to 0.66 V that the trim gate needs over corners, because the loop
* error is that difference over the amplifier gain. The 6u length was the
* best of a sweep of load lengths with this pair.
xload_d   mirror mirror vdd vdd sg13_lv_pmos w=10u l=6u ng=2
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_o   vcmfb  mirror vdd vdd sg13_lv_pmos w=10u l=6u ng=2
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* The line's 164 pF of common-mode capacitance is the dominant pole. The
* series RC makes the amplifier flat at gm x 25 kohm above its zero near
* 0.9 MHz. The loop crosses unity at 0.56 to 2.7 MHz, well below the line's
* quarter-wave resonance near 60 MHz.
xzero vcmfb comp vss rppd w=1u l=96u
xcomp comp  vss      cap_cmim w=70u l=70u

.ends cmfb
