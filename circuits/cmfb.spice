* ==============================================================================
* cmfb.spice  Five-transistor common-mode feedback amplifier
* ==============================================================================

* Junction areas: one finger as = ad = W*0.34u and ps = pd = 2*(W+0.34u).
* With ng fingers (even) as = ad = W*0.17u and ps = pd = W + ng*0.34u.

.subckt cmfb vcm_sense vref ibn vcmfb vdd vss

* ------------------------------------------------------------------------------
* Tail, 20 uA
* ------------------------------------------------------------------------------

xdiode ibn  ibn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtail  tail ibn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Input pair and mirror load
* ------------------------------------------------------------------------------

* Sense input on the diode side, so vcmfb rises with vcm_sense
xin_sense mirror vcm_sense tail vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xin_ref   vcmfb  vref      tail vss sg13_lv_nmos w=16u l=1u ng=2
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload_d   mirror mirror vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xload_o   vcmfb  mirror vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

xcomp vcmfb vss cap_cmim w=25u l=25u

.ends cmfb
