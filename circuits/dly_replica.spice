* ==============================================================================
* dly_replica.spice  Main-path delay as complementary lines
* ==============================================================================

* Junction areas: as = ad = W*0.34u and ps = pd = 2*(W+0.34u) on every device.
* Every device is one finger; m repeats a whole device with its junctions.

.subckt dly_replica d dp dn ibn vdd vss

* ------------------------------------------------------------------------------
* Line bias, 0.625 uA units
* ------------------------------------------------------------------------------

* The main path must lag early code 1.5 by the window gates' delay less the
* pre-driver's, and that difference grows at the slow corner like gate delay,
* not like a starved ramp. The leg and the inverters after each stage share
* the delay so that the two grow alike. At 28 units the window opens 4 to 6 ps
* later against dp than with a single line, which holds boost3 at ff, -40 C.

xdiode ibn ibn vss vss sg13_lv_nmos w=1u l=1u    m=32     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the 20 uA
xleg   leg ibn vss vss sg13_lv_nmos w=1u l=1u    m=28     as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; see note above
xsel_a sel vdd leg vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; same series drop as a code leg
xsel_b bp  vdd sel vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdiode_p bp bp vdd vdd sg13_lv_pmos w=2u l=0.26u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; starving references, both lines
xmirror  bn bp vdd vdd sg13_lv_pmos w=2u l=0.26u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode_n bn bn vss vss sg13_lv_nmos w=1u l=0.26u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage switching kicks both references, so they are held by plate capacitors.
xdecap_p vdd bp cap_cmim w=10u l=10u
xdecap_n bn  vss cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Input split
* ------------------------------------------------------------------------------

* The dp line takes the serial data through an inverter and the dn line through
* a pass gate of about the same delay. Each line then has a matched buffer, so
* both starved stages see inverter edges of one shape. A starved stage starts
* its ramp only when the switch of the other side turns off, near the top of
* its input edge, so a line driven straight from the slow pass-gate edge ran
* 15 ps late. The inverter's NMOS is sized so that the inverter and the pass
* gate together leave dp - dn within 3 ps of the serial net's own rise and
* fall difference at the three corners, with the lane's serial edges.

xin_n   cmp  d   vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  ; see note
xin_p   cmp  d   vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpass_n pass vdd d   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stands in for the inverter
xpass_p pass vss d   vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xbuf_dp_n buf_dp cmp  vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same in both lines
xbuf_dp_p buf_dp cmp  vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbuf_dn_n buf_dn pass vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbuf_dn_p buf_dn pass vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Starved stages
* ------------------------------------------------------------------------------

* On each data edge one line's ramp rises and the other's falls, so the
* difference between rising and falling ramps at the restoring inverter
* cancels in dp - dn.

xsrc_dp_p s_dp_p  bp     vdd    vdd sg13_lv_pmos w=2u l=0.26u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 5x line bias
xsw_dp_p  ramp_dp buf_dp s_dp_p vdd sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_dp_n  ramp_dp buf_dp s_dp_n vss sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc_dp_n s_dp_n  bn     vss    vss sg13_lv_nmos w=1u l=0.26u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap_dp_n vss     ramp_dp vss   vss sg13_lv_nmos w=1u l=0.26u      as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; ramp load, both polarities
xcap_dp_p vdd     ramp_dp vdd   vdd sg13_lv_pmos w=2u l=0.26u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst_dp_n rst_dp  ramp_dp vss   vss sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_dp_p rst_dp  ramp_dp vdd   vdd sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsrc_dn_p s_dn_p  bp     vdd    vdd sg13_lv_pmos w=2u l=0.26u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the dp line
xsw_dn_p  ramp_dn buf_dn s_dn_p vdd sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsw_dn_n  ramp_dn buf_dn s_dn_n vss sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc_dn_n s_dn_n  bn     vss    vss sg13_lv_nmos w=1u l=0.26u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap_dn_n vss     ramp_dn vss   vss sg13_lv_nmos w=1u l=0.26u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap_dn_p vdd     ramp_dn vdd   vdd sg13_lv_pmos w=2u l=0.26u      as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrst_dn_n rst_dn  ramp_dn vss   vss sg13_lv_nmos w=1u l=0.13u      as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_dn_p rst_dn  ramp_dn vdd   vdd sg13_lv_pmos w=2u l=0.13u      as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Gate delays and outputs
* ------------------------------------------------------------------------------

xpair1_dp_n pair1_dp rst_dp   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; sets the corner slope with the leg
xpair1_dp_p pair1_dp rst_dp   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpair2_dp_n pair2_dp pair1_dp vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpair2_dp_p pair2_dp pair1_dp vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpre_dp_n   pre_dp   pair2_dp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u  pd=3.68u
xpre_dp_p   pre_dp   pair2_dp vdd vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xout_dp_n   dp       pre_dp   vss vss sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   ; pre-driver input
xout_dp_p   dp       pre_dp   vdd vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

xpair1_dn_n pair1_dn rst_dn   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpair1_dn_p pair1_dn rst_dn   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpair2_dn_n pair2_dn pair1_dn vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpair2_dn_p pair2_dn pair1_dn vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpre_dn_n   pre_dn   pair2_dn vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u  pd=3.68u
xpre_dn_p   pre_dn   pair2_dn vdd vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xout_dn_n   dn       pre_dn   vss vss sg13_lv_nmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xout_dn_p   dn       pre_dn   vdd vdd sg13_lv_pmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

xkeep_dn_n  dn       dp       vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; cross pair pulls the edges together
xkeep_dn_p  dn       dp       vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xkeep_dp_n  dp       dn       vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xkeep_dp_p  dp       dn       vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends dly_replica
