* ==============================================================================
* dly_late.spice  Current-starved late delay line, 2-bit code
* ==============================================================================

* Junction areas: as = ad = W*0.34u and ps = pd = 2*(W+0.34u) on every device.
* Every device is one finger; m repeats a whole device with its junctions.

.subckt dly_late d code1 code0 ibn d_l vdd vss

* ------------------------------------------------------------------------------
* Code complements
* ------------------------------------------------------------------------------

xcode1_n code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static level
xcode1_p code1_b code1 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcode0_n code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcode0_p code0_b code0 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Coded line bias, 0.625 uA units
* ------------------------------------------------------------------------------

* The legs step evenly in 1/I. Code 3 is set so that the next bit's window is
* not held back by this one at the slow corner. Most of the line's delay is in
* its switches and restoring inverters, so the lower codes are packed closer
* than 0.12 UI there.

xdiode ibn ibn vss vss sg13_lv_nmos w=1u l=1u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the 20 uA

xleg0   leg0 ibn     vss  vss sg13_lv_nmos w=1u l=1u    m=120    as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; code 0
xsel0_a sel0 code1_b leg0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel0_b bp   code0_b sel0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg1   leg1 ibn     vss  vss sg13_lv_nmos w=1u l=1u    m=64     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; code 1
xsel1_a sel1 code1_b leg1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel1_b bp   code0   sel1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg2   leg2 ibn     vss  vss sg13_lv_nmos w=1u l=1u    m=44     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; code 2
xsel2_a sel2 code1   leg2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel2_b bp   code0_b sel2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xleg3   leg3 ibn     vss  vss sg13_lv_nmos w=1u l=1u    m=35     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; code 3
xsel3_a sel3 code1   leg3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsel3_b bp   code0   sel3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdiode_p bp bp vdd vdd sg13_lv_pmos w=2u l=0.26u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; starving references
xmirror  bn bp vdd vdd sg13_lv_pmos w=2u l=0.26u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode_n bn bn vss vss sg13_lv_nmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage switching kicks both references, so they are held by plate capacitors.
xdecap_p vdd bp cap_cmim w=10u l=10u
xdecap_n bn  vss cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

xin_n in d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; only load on the serial net
xin_p in d vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Starved stages
* ------------------------------------------------------------------------------

xsrc1_p s1p   bp    vdd vdd sg13_lv_pmos w=2u l=0.26u m=10     as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5x line bias
xsw1_p  ramp1 in    s1p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw1_n  ramp1 in    s1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc1_n s1n   bn    vss vss sg13_lv_nmos w=1u l=0.26u m=10     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap1_n vss   ramp1 vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; ramp load, both polarities
xcap1_p vdd   ramp1 vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst1_n out1  ramp1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst1_p out1  ramp1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsrc2_p s2p   bp    vdd vdd sg13_lv_pmos w=2u l=0.26u m=10     as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5x line bias
xsw2_p  ramp2 out1  s2p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw2_n  ramp2 out1  s2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc2_n s2n   bn    vss vss sg13_lv_nmos w=1u l=0.26u m=10     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap2_n vss   ramp2 vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; ramp load, both polarities
xcap2_p vdd   ramp2 vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst2_n out2  ramp2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst2_p out2  ramp2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsrc3_p s3p   bp    vdd vdd sg13_lv_pmos w=2u l=0.26u m=10     as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5x line bias
xsw3_p  ramp3 out2  s3p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw3_n  ramp3 out2  s3n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc3_n s3n   bn    vss vss sg13_lv_nmos w=1u l=0.26u m=10     as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap3_n vss   ramp3 vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; ramp load, both polarities
xcap3_p vdd   ramp3 vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst3_n out3  ramp3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst3_p out3  ramp3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

xdrive_n d_l out3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; window gate inputs
xdrive_p d_l out3 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends dly_late
