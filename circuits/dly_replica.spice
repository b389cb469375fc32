* ==============================================================================
* dly_replica.spice  Main-path delay with true and complement outputs
* ==============================================================================

* Junction areas: as = ad = W*0.34u and ps = pd = 2*(W+0.34u) on every device.
* Every device is one finger; m repeats a whole device with its junctions.

.subckt dly_replica d dp dn ibn vdd vss

* ------------------------------------------------------------------------------
* Line bias, 0.625 uA units
* ------------------------------------------------------------------------------

* The main path must lag early code 1.5 by the window gates' delay less the
* pre-driver's, and that difference grows at the slow corner like gate delay,
* not like a starved ramp. The leg and an inverter pair after the stage share
* the delay so that the two grow alike.

xdiode ibn ibn vss vss sg13_lv_nmos w=1u l=1u    m=32     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the 20 uA
xleg   leg ibn vss vss sg13_lv_nmos w=1u l=1u    m=24     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; see note above
xsel_a sel vdd leg vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; same series drop as a code leg
xsel_b bp  vdd sel vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* ------------------------------------------------------------------------------
* Gate-delay pair
* ------------------------------------------------------------------------------

xpair1_n pair1 out1  vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; sets the corner slope with the leg
xpair1_p pair1 out1  vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpair2_n pair2 pair1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpair2_p pair2 pair1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Matched true and complement split
* ------------------------------------------------------------------------------

xsplit_a_n split_a    pair2      vss  vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u  pd=3.68u
xsplit_a_p split_a    pair2      vdd  vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xcomp_n    dn         split_a    vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   ; pre-driver input
xcomp_p    dn         split_a    vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpass_n    split_pass vdd        pair2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u  pd=3.68u   ; stands in for the first inverter
xpass_p    split_pass vss        pair2 vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xtrue_n    dp         split_pass vss  vss sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xtrue_p    dp         split_pass vdd  vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xkeep_n_n  dn         dp         vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; cross pair pulls the edges together
xkeep_n_p  dn         dp         vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xkeep_p_n  dp         dn         vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xkeep_p_p  dp         dn         vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends dly_replica
