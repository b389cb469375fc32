* ==============================================================================
* window_lock.spice  Delay-locked bias of the emphasis delay lines
* ==============================================================================

* Junction areas: as = ad = W*0.34u and ps = pd = 2*(W+0.34u) on every device.
* Every device is one finger; m repeats a whole device with its junctions.

.subckt window_lock ck2 pd ibn ibn_e ibn_l vdd vss

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

xpdb_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The hold node is parked at the rail, so every start begins from the floor
* current alone, where the replica window is longer than the target.
xpark vctl pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Comparison clock
* ------------------------------------------------------------------------------

* A half period of 4 UI keeps the window at the floor current inside the
* detector's unambiguous range. At ss, -40 C it is already 2 UI at 5 uA.
xdiv ck2 ck4 ck4b vdd vss div2

* ------------------------------------------------------------------------------
* Reference mirror, 1 uA a unit
* ------------------------------------------------------------------------------

xref   ibn   ibn vss vss sg13_lv_nmos w=1u l=1u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the 20 uA
xtail  tail  ibn vss vss sg13_lv_nmos w=1u l=1u m=8  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 8 uA, sets the hold slew
xfloor vfl   ibn vss vss sg13_lv_nmos w=1u l=1u m=3  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 3 uA

* ------------------------------------------------------------------------------
* Line bias outputs
* ------------------------------------------------------------------------------

* The floor keeps every line moving while the loop is parked. Its window must
* stay above the target at ff, 125 C, with room for the loop's least current
* there, and below 4 UI at ss, -40 C. Long devices, so that the outputs' larger
* drain voltage adds little to it.
xfl_diode vfl  vfl  vdd vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xfl_re    ibr_e vfl vdd vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xfl_rl    ibr_l vfl vdd vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xfl_e     ibn_e vfl vdd vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xfl_l     ibn_l vfl vdd vdd sg13_lv_pmos w=2u  l=2u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Loop share, 0 to about 40 uA each. Short and wide, so that vctl stays above
* the amplifier's lowest output at ss, -40 C. Their gates are most of the hold
* capacitance.
xlp_re    ibr_e vctl vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlp_rl    ibr_l vctl vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlp_e     ibn_e vctl vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlp_l     ibn_l vctl vdd vdd sg13_lv_pmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ------------------------------------------------------------------------------
* Replica lines at early code 0 and late code 3
* ------------------------------------------------------------------------------

xrep_e ck4 vss vss ibr_e de_r vdd vss dly_early
xrep_l ck4 vdd vdd ibr_l dl_r vdd vss dly_late

xwire_e de_r vss cap_cmim w=2.3u l=2.3u  ; 8 fF, as the lane's d_e wire
xwire_l dl_r vss cap_cmim w=2.3u l=2.3u

* ------------------------------------------------------------------------------
* Window gate input loads
* ------------------------------------------------------------------------------

* Copies of the first stage of pe_gates, with the second-stage and steering
* gates behind it, so that each replica line sees the main line's load.
xle_a_n  le_a  de_r vss vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xle_a_p  le_a  de_r vdd vdd sg13_lv_pmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xle_t_n  le_t  le_a vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xle_t_p  le_t  le_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xle_s_n  le_s  vdd  de_r vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xle_s_p  le_s  vss  de_r vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xle_c_n  le_c  le_s vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xle_c_p  le_c  le_s vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

xll_a_n  ll_a  dl_r vss vss sg13_lv_nmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xll_a_p  ll_a  dl_r vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xll_t_n  ll_t  ll_a vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xll_t_p  ll_t  ll_a vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xll_s_n  ll_s  vdd  dl_r vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xll_s_p  ll_s  vss  dl_r vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xll_c_n  ll_c  ll_s vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xll_c_p  ll_c  ll_s vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Steering gates on l_a and l_pass, 15u N and 36u P on each
xll_ga_n vss   ll_a vss vss sg13_lv_nmos w=15u l=0.13u as=5.1p  ad=5.1p  ps=30.68u pd=30.68u
xll_ga_p vdd   ll_a vdd vdd sg13_lv_pmos w=36u l=0.13u as=12.24p ad=12.24p ps=72.68u pd=72.68u
xll_gs_n vss   ll_s vss vss sg13_lv_nmos w=15u l=0.13u as=5.1p  ad=5.1p  ps=30.68u pd=30.68u
xll_gs_p vdd   ll_s vdd vdd sg13_lv_pmos w=36u l=0.13u as=12.24p ad=12.24p ps=72.68u pd=72.68u

* ------------------------------------------------------------------------------
* Window detector
* ------------------------------------------------------------------------------

* Each line is split into true and complement through an inverter pair and a
* pass gate with an inverter, as in pe_gates, so that both edges of every
* pulse leave the detector two stages after the line.
xse_a_n e_a  de_r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xse_a_p e_a  de_r vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xse_t_n e_t  e_a  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xse_t_p e_t  e_a  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xse_s_n e_s  vdd  de_r vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xse_s_p e_s  vss  de_r vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xse_c_n e_c  e_s  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xse_c_p e_c  e_s  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xsl_a_n l_a  dl_r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_a_p l_a  dl_r vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_t_n l_t  l_a  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_t_p l_t  l_a  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_s_n l_s  vdd  dl_r vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_s_p l_s  vss  dl_r vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_c_n l_c  l_s  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_c_p l_c  l_s  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* XNOR, low for the window after each clock edge
xxn_a1 xn    e_t  xn_a  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxn_a2 xn_a  l_c  vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxn_b1 xn    e_c  xn_b  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxn_b2 xn_b  l_t  vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xxp_a1 xp    e_t  vdd   vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xxp_a2 xp    l_c  vdd   vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xxp_b1 xn    e_c  xp    vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xxp_b2 xn    l_t  xp    vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Window over the period as a level, 4 ns. The 4:1 divider brings the
* common mode down by a fifth, so vctl can fall further at ss, -40 C.
xfilt_r xn   vx  vss rppd w=0.5u l=192u   ; 100 kohm
xfilt_s vx   vss vss rppd w=0.5u l=768u   ; 400 kohm
xfilt_c vx   vss cap_cmim w=5.8u l=5.8u   ; 50 fF

* Target 0.61 of the supply, set from a typical run for a main line window
* of 0.9 UI. The amplifier's offset at the lock point moves the detector's
* reading by about 0.1 UI between the corners.
xdiv_top vdd  vr     vss rppd w=0.5u l=384u   ; 200 kohm
xdiv_bot vr   div_sw vss rppd w=0.5u l=607u   ; 316 kohm
xdiv_sw  div_sw pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdiv_c   vr   vss cap_cmim w=4.5u l=4.5u      ; 30 fF, settles within 3 ns of power-up

* ------------------------------------------------------------------------------
* Amplifier and hold capacitor
* ------------------------------------------------------------------------------

* vx falls as the window grows, so it drives the mirror side and a long
* window pulls vctl down for more current. The 30 kohm in each source keep
* the pair linear over the 0.15 V of a start from the floor, so the hold node
* does not slew past the lock while the replica bias is still catching up.
xamp_x  amp_m vx   amp_sx vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp_r  vctl  vr   amp_sr vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdeg_x  amp_sx tail vss rppd w=0.5u l=57.7u  ; 30 kohm
xdeg_r  amp_sr tail vss rppd w=0.5u l=57.7u
xload_m amp_m amp_m vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; wide, so vctl reaches 0.15 V from the supply
xload_o vctl  amp_m vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

xhold vctl vss cap_cmim w=10u l=10u  ; 0.15 pF beside the output gates, lock in 0.2 to 0.3 us

.ends window_lock
