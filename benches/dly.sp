Aalspur pre-emphasis timing path block bench
* ==============================================================================
* dly.sp  Delay lines and window gates, every code
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------------------

vdd      vdd       0 {vdd}
vss      vss       0 0
vrep     vdd_rep   0 {vdd}
vearly   vdd_early 0 {vdd}
vlate    vdd_late  0 {vdd}
vpe      vdd_pe    0 {vdd}
vp_tail  p_tail    0 0.99
vn_tail  n_tail    0 0.15
vpad     pad       0 0.6

* Serial data, 40 ps edges through 50 ohm into each stand-in serialiser inverter
vsrc src 0 pwl(0p {vdd} 2580p {vdd} 2620p 0 4980p 0 5020p {vdd} 7380p {vdd} 7420p 0 7780p 0 7820p {vdd} 8180p {vdd} 8220p 0 8580p 0 8620p {vdd} 8980p {vdd} 9020p 0 9380p 0 9420p {vdd} 9780p {vdd} 9820p 0 10180p 0 10220p {vdd})

* ------------------------------------------------------------------------------
* Copy w0: early code 0, late code 0
* ------------------------------------------------------------------------------

rsrc_w0 src in_w0 50
xdrv_w0_n d_w0 in_w0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_w0_p d_w0 in_w0 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_w0 d_w0 0 30f

* Line references from a bias block of the copy's own, as in the lane
xbias_w0 vss ibn_tx_w0 ibp_tx_w0 ibn_cm_w0 ibn_r_w0 ibn_e_w0 ibn_l_w0 vref_w0 vdd vss bias

xrep_w0   d_w0 dp_w0 dn_w0 ibn_r_w0 vdd vss dly_replica
xearly_w0 d_w0 vss vss ibn_e_w0 d_e_w0 vdd vss dly_early
xlate_w0  d_w0 vss vss ibn_l_w0 d_l_w0 vdd vss dly_late
xpe_w0    d_e_w0 d_l_w0 g_pp_w0 g_pn_w0 g_np_w0 g_nn_w0 steer_p_w0 steer_n_w0 vdd vdd vdd vss pe_gates
csteer_p_w0 steer_p_w0 0 210f
csteer_n_w0 steer_n_w0 0 65f

cdp_w0 dp_w0 0 20f
cdn_w0 dn_w0 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_w0 pad g_pp_w0 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_w0 g_pp_w0 pad cap_cmim w=5.77u l=5.77u
cw_pp_w0 g_pp_w0 0 10f
xsw_pn_w0 pad g_pn_w0 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_w0 g_pn_w0 pad cap_cmim w=5.77u l=5.77u
cw_pn_w0 g_pn_w0 0 10f
xsw_np_w0 pad g_np_w0 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_w0 g_np_w0 pad cap_cmim w=3.27u l=3.27u
cw_np_w0 g_np_w0 0 10f
xsw_nn_w0 pad g_nn_w0 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_w0 g_nn_w0 pad cap_cmim w=3.27u l=3.27u
cw_nn_w0 g_nn_w0 0 10f

* ------------------------------------------------------------------------------
* Copy w1: early code 0, late code 1
* ------------------------------------------------------------------------------

rsrc_w1 src in_w1 50
xdrv_w1_n d_w1 in_w1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_w1_p d_w1 in_w1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_w1 d_w1 0 30f

xbias_w1 vss ibn_tx_w1 ibp_tx_w1 ibn_cm_w1 ibn_r_w1 ibn_e_w1 ibn_l_w1 vref_w1 vdd vss bias

xrep_w1   d_w1 dp_w1 dn_w1 ibn_r_w1 vdd vss dly_replica
xearly_w1 d_w1 vss vss ibn_e_w1 d_e_w1 vdd vss dly_early
xlate_w1  d_w1 vss vdd ibn_l_w1 d_l_w1 vdd vss dly_late
xpe_w1    d_e_w1 d_l_w1 g_pp_w1 g_pn_w1 g_np_w1 g_nn_w1 steer_p_w1 steer_n_w1 vdd vdd vdd vss pe_gates
csteer_p_w1 steer_p_w1 0 210f
csteer_n_w1 steer_n_w1 0 65f

cdp_w1 dp_w1 0 20f
cdn_w1 dn_w1 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_w1 pad g_pp_w1 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_w1 g_pp_w1 pad cap_cmim w=5.77u l=5.77u
cw_pp_w1 g_pp_w1 0 10f
xsw_pn_w1 pad g_pn_w1 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_w1 g_pn_w1 pad cap_cmim w=5.77u l=5.77u
cw_pn_w1 g_pn_w1 0 10f
xsw_np_w1 pad g_np_w1 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_w1 g_np_w1 pad cap_cmim w=3.27u l=3.27u
cw_np_w1 g_np_w1 0 10f
xsw_nn_w1 pad g_nn_w1 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_w1 g_nn_w1 pad cap_cmim w=3.27u l=3.27u
cw_nn_w1 g_nn_w1 0 10f

* ------------------------------------------------------------------------------
* Copy w2: early code 0, late code 2
* ------------------------------------------------------------------------------

rsrc_w2 src in_w2 50
xdrv_w2_n d_w2 in_w2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_w2_p d_w2 in_w2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_w2 d_w2 0 30f

xbias_w2 vss ibn_tx_w2 ibp_tx_w2 ibn_cm_w2 ibn_r_w2 ibn_e_w2 ibn_l_w2 vref_w2 vdd vss bias

xrep_w2   d_w2 dp_w2 dn_w2 ibn_r_w2 vdd vss dly_replica
xearly_w2 d_w2 vss vss ibn_e_w2 d_e_w2 vdd vss dly_early
xlate_w2  d_w2 vdd vss ibn_l_w2 d_l_w2 vdd vss dly_late
xpe_w2    d_e_w2 d_l_w2 g_pp_w2 g_pn_w2 g_np_w2 g_nn_w2 steer_p_w2 steer_n_w2 vdd vdd vdd vss pe_gates
csteer_p_w2 steer_p_w2 0 210f
csteer_n_w2 steer_n_w2 0 65f

cdp_w2 dp_w2 0 20f
cdn_w2 dn_w2 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_w2 pad g_pp_w2 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_w2 g_pp_w2 pad cap_cmim w=5.77u l=5.77u
cw_pp_w2 g_pp_w2 0 10f
xsw_pn_w2 pad g_pn_w2 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_w2 g_pn_w2 pad cap_cmim w=5.77u l=5.77u
cw_pn_w2 g_pn_w2 0 10f
xsw_np_w2 pad g_np_w2 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_w2 g_np_w2 pad cap_cmim w=3.27u l=3.27u
cw_np_w2 g_np_w2 0 10f
xsw_nn_w2 pad g_nn_w2 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_w2 g_nn_w2 pad cap_cmim w=3.27u l=3.27u
cw_nn_w2 g_nn_w2 0 10f

* ------------------------------------------------------------------------------
* Copy w3: early code 0, late code 3
* ------------------------------------------------------------------------------

rsrc_w3 src in_w3 50
xdrv_w3_n d_w3 in_w3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_w3_p d_w3 in_w3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_w3 d_w3 0 30f

xbias_w3 vss ibn_tx_w3 ibp_tx_w3 ibn_cm_w3 ibn_r_w3 ibn_e_w3 ibn_l_w3 vref_w3 vdd vss bias

xrep_w3   d_w3 dp_w3 dn_w3 ibn_r_w3 vdd_rep vss dly_replica
xearly_w3 d_w3 vss vss ibn_e_w3 d_e_w3 vdd_early vss dly_early
xlate_w3  d_w3 vdd vdd ibn_l_w3 d_l_w3 vdd_late vss dly_late
xpe_w3    d_e_w3 d_l_w3 g_pp_w3 g_pn_w3 g_np_w3 g_nn_w3 steer_p_w3 steer_n_w3 vdd_pe vdd_pe vdd_pe vss pe_gates
csteer_p_w3 steer_p_w3 0 210f
csteer_n_w3 steer_n_w3 0 65f

cdp_w3 dp_w3 0 20f
cdn_w3 dn_w3 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_w3 pad g_pp_w3 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_w3 g_pp_w3 pad cap_cmim w=5.77u l=5.77u
cw_pp_w3 g_pp_w3 0 10f
xsw_pn_w3 pad g_pn_w3 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_w3 g_pn_w3 pad cap_cmim w=5.77u l=5.77u
cw_pn_w3 g_pn_w3 0 10f
xsw_np_w3 pad g_np_w3 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_w3 g_np_w3 pad cap_cmim w=3.27u l=3.27u
cw_np_w3 g_np_w3 0 10f
xsw_nn_w3 pad g_nn_w3 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_w3 g_nn_w3 pad cap_cmim w=3.27u l=3.27u
cw_nn_w3 g_nn_w3 0 10f

* ------------------------------------------------------------------------------
* Copy e1: early code 1, late code 0
* ------------------------------------------------------------------------------

rsrc_e1 src in_e1 50
xdrv_e1_n d_e1 in_e1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_e1_p d_e1 in_e1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_e1 d_e1 0 30f

xbias_e1 vss ibn_tx_e1 ibp_tx_e1 ibn_cm_e1 ibn_r_e1 ibn_e_e1 ibn_l_e1 vref_e1 vdd vss bias

xrep_e1   d_e1 dp_e1 dn_e1 ibn_r_e1 vdd vss dly_replica
xearly_e1 d_e1 vss vdd ibn_e_e1 d_e_e1 vdd vss dly_early
xlate_e1  d_e1 vss vss ibn_l_e1 d_l_e1 vdd vss dly_late
xpe_e1    d_e_e1 d_l_e1 g_pp_e1 g_pn_e1 g_np_e1 g_nn_e1 steer_p_e1 steer_n_e1 vdd vdd vdd vss pe_gates
csteer_p_e1 steer_p_e1 0 210f
csteer_n_e1 steer_n_e1 0 65f

cdp_e1 dp_e1 0 20f
cdn_e1 dn_e1 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_e1 pad g_pp_e1 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_e1 g_pp_e1 pad cap_cmim w=5.77u l=5.77u
cw_pp_e1 g_pp_e1 0 10f
xsw_pn_e1 pad g_pn_e1 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_e1 g_pn_e1 pad cap_cmim w=5.77u l=5.77u
cw_pn_e1 g_pn_e1 0 10f
xsw_np_e1 pad g_np_e1 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_e1 g_np_e1 pad cap_cmim w=3.27u l=3.27u
cw_np_e1 g_np_e1 0 10f
xsw_nn_e1 pad g_nn_e1 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_e1 g_nn_e1 pad cap_cmim w=3.27u l=3.27u
cw_nn_e1 g_nn_e1 0 10f

* ------------------------------------------------------------------------------
* Copy e2: early code 2, late code 0
* ------------------------------------------------------------------------------

rsrc_e2 src in_e2 50
xdrv_e2_n d_e2 in_e2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_e2_p d_e2 in_e2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_e2 d_e2 0 30f

xbias_e2 vss ibn_tx_e2 ibp_tx_e2 ibn_cm_e2 ibn_r_e2 ibn_e_e2 ibn_l_e2 vref_e2 vdd vss bias

xrep_e2   d_e2 dp_e2 dn_e2 ibn_r_e2 vdd vss dly_replica
xearly_e2 d_e2 vdd vss ibn_e_e2 d_e_e2 vdd vss dly_early
xlate_e2  d_e2 vss vss ibn_l_e2 d_l_e2 vdd vss dly_late
xpe_e2    d_e_e2 d_l_e2 g_pp_e2 g_pn_e2 g_np_e2 g_nn_e2 steer_p_e2 steer_n_e2 vdd vdd vdd vss pe_gates
csteer_p_e2 steer_p_e2 0 210f
csteer_n_e2 steer_n_e2 0 65f

cdp_e2 dp_e2 0 20f
cdn_e2 dn_e2 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_e2 pad g_pp_e2 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_e2 g_pp_e2 pad cap_cmim w=5.77u l=5.77u
cw_pp_e2 g_pp_e2 0 10f
xsw_pn_e2 pad g_pn_e2 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_e2 g_pn_e2 pad cap_cmim w=5.77u l=5.77u
cw_pn_e2 g_pn_e2 0 10f
xsw_np_e2 pad g_np_e2 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_e2 g_np_e2 pad cap_cmim w=3.27u l=3.27u
cw_np_e2 g_np_e2 0 10f
xsw_nn_e2 pad g_nn_e2 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_e2 g_nn_e2 pad cap_cmim w=3.27u l=3.27u
cw_nn_e2 g_nn_e2 0 10f

* ------------------------------------------------------------------------------
* Copy e3: early code 3, late code 0
* ------------------------------------------------------------------------------

rsrc_e3 src in_e3 50
xdrv_e3_n d_e3 in_e3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_e3_p d_e3 in_e3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_e3 d_e3 0 30f

xbias_e3 vss ibn_tx_e3 ibp_tx_e3 ibn_cm_e3 ibn_r_e3 ibn_e_e3 ibn_l_e3 vref_e3 vdd vss bias

xrep_e3   d_e3 dp_e3 dn_e3 ibn_r_e3 vdd vss dly_replica
xearly_e3 d_e3 vdd vdd ibn_e_e3 d_e_e3 vdd vss dly_early
xlate_e3  d_e3 vss vss ibn_l_e3 d_l_e3 vdd vss dly_late
xpe_e3    d_e_e3 d_l_e3 g_pp_e3 g_pn_e3 g_np_e3 g_nn_e3 steer_p_e3 steer_n_e3 vdd vdd vdd vss pe_gates
csteer_p_e3 steer_p_e3 0 210f
csteer_n_e3 steer_n_e3 0 65f

cdp_e3 dp_e3 0 20f
cdn_e3 dn_e3 0 20f

* Both emphasis bridges' switch gates and neutralising capacitors as loads
xsw_pp_e3 pad g_pp_e3 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pp_e3 g_pp_e3 pad cap_cmim w=5.77u l=5.77u
cw_pp_e3 g_pp_e3 0 10f
xsw_pn_e3 pad g_pn_e3 p_tail vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=20.4p ad=20.4p ps=128.16u pd=128.16u
xnc_pn_e3 g_pn_e3 pad cap_cmim w=5.77u l=5.77u
cw_pn_e3 g_pn_e3 0 10f
xsw_np_e3 pad g_np_e3 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_np_e3 g_np_e3 pad cap_cmim w=3.27u l=3.27u
cw_np_e3 g_np_e3 0 10f
xsw_nn_e3 pad g_nn_e3 n_tail vss sg13_lv_nmos w=30u l=0.13u ng=6 as=5.1p ad=5.1p ps=32.04u pd=32.04u
xnc_nn_e3 g_nn_e3 pad cap_cmim w=3.27u l=3.27u
cw_nn_e3 g_nn_e3 0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 5p 13400p

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------

.meas tran rep_r_s when v(d_w0)='vdd/2' rise=1
.meas tran rep_r_t when v(dp_w0)='vdd/2' rise=1
.meas tran rep_f_s when v(d_w0)='vdd/2' fall=1
.meas tran rep_f_t when v(dp_w0)='vdd/2' fall=1
.meas tran rep_rise_ps param='(rep_r_t-rep_r_s)*1e12'
.meas tran rep_fall_ps param='(rep_f_t-rep_f_s)*1e12'
.meas tran rep_rf_ps param='rep_rise_ps-rep_fall_ps'
.meas tran dn_f when v(dn_w0)='vdd/2' fall=1
.meas tran dn_r when v(dn_w0)='vdd/2' rise=1
.meas tran skew_rise_ps param='(rep_r_t-dn_f)*1e12'
.meas tran skew_fall_ps param='(rep_f_t-dn_r)*1e12'

* ------------------------------------------------------------------------------
* Line delays, mean of both edges
* ------------------------------------------------------------------------------

.meas tran dly_e0_r_s when v(d_w0)='vdd/2' rise=1
.meas tran dly_e0_r_t when v(d_e_w0)='vdd/2' rise=1
.meas tran dly_e0_f_s when v(d_w0)='vdd/2' fall=1
.meas tran dly_e0_f_t when v(d_e_w0)='vdd/2' fall=1
.meas tran dly_e0_ps param='((dly_e0_r_t-dly_e0_r_s)+(dly_e0_f_t-dly_e0_f_s))*0.5e12'
.meas tran dly_e0_rf_ps param='((dly_e0_r_t-dly_e0_r_s)-(dly_e0_f_t-dly_e0_f_s))*1e12'
.meas tran dly_e1_r_s when v(d_e1)='vdd/2' rise=1
.meas tran dly_e1_r_t when v(d_e_e1)='vdd/2' rise=1
.meas tran dly_e1_f_s when v(d_e1)='vdd/2' fall=1
.meas tran dly_e1_f_t when v(d_e_e1)='vdd/2' fall=1
.meas tran dly_e1_ps param='((dly_e1_r_t-dly_e1_r_s)+(dly_e1_f_t-dly_e1_f_s))*0.5e12'
.meas tran dly_e1_rf_ps param='((dly_e1_r_t-dly_e1_r_s)-(dly_e1_f_t-dly_e1_f_s))*1e12'
.meas tran dly_e2_r_s when v(d_e2)='vdd/2' rise=1
.meas tran dly_e2_r_t when v(d_e_e2)='vdd/2' rise=1
.meas tran dly_e2_f_s when v(d_e2)='vdd/2' fall=1
.meas tran dly_e2_f_t when v(d_e_e2)='vdd/2' fall=1
.meas tran dly_e2_ps param='((dly_e2_r_t-dly_e2_r_s)+(dly_e2_f_t-dly_e2_f_s))*0.5e12'
.meas tran dly_e2_rf_ps param='((dly_e2_r_t-dly_e2_r_s)-(dly_e2_f_t-dly_e2_f_s))*1e12'
.meas tran dly_e3_r_s when v(d_e3)='vdd/2' rise=1
.meas tran dly_e3_r_t when v(d_e_e3)='vdd/2' rise=1
.meas tran dly_e3_f_s when v(d_e3)='vdd/2' fall=1
.meas tran dly_e3_f_t when v(d_e_e3)='vdd/2' fall=1
.meas tran dly_e3_ps param='((dly_e3_r_t-dly_e3_r_s)+(dly_e3_f_t-dly_e3_f_s))*0.5e12'
.meas tran dly_e3_rf_ps param='((dly_e3_r_t-dly_e3_r_s)-(dly_e3_f_t-dly_e3_f_s))*1e12'
.meas tran dly_l0_r_s when v(d_w0)='vdd/2' rise=1
.meas tran dly_l0_r_t when v(d_l_w0)='vdd/2' rise=1
.meas tran dly_l0_f_s when v(d_w0)='vdd/2' fall=1
.meas tran dly_l0_f_t when v(d_l_w0)='vdd/2' fall=1
.meas tran dly_l0_ps param='((dly_l0_r_t-dly_l0_r_s)+(dly_l0_f_t-dly_l0_f_s))*0.5e12'
.meas tran dly_l0_rf_ps param='((dly_l0_r_t-dly_l0_r_s)-(dly_l0_f_t-dly_l0_f_s))*1e12'
.meas tran dly_l1_r_s when v(d_w1)='vdd/2' rise=1
.meas tran dly_l1_r_t when v(d_l_w1)='vdd/2' rise=1
.meas tran dly_l1_f_s when v(d_w1)='vdd/2' fall=1
.meas tran dly_l1_f_t when v(d_l_w1)='vdd/2' fall=1
.meas tran dly_l1_ps param='((dly_l1_r_t-dly_l1_r_s)+(dly_l1_f_t-dly_l1_f_s))*0.5e12'
.meas tran dly_l1_rf_ps param='((dly_l1_r_t-dly_l1_r_s)-(dly_l1_f_t-dly_l1_f_s))*1e12'
.meas tran dly_l2_r_s when v(d_w2)='vdd/2' rise=1
.meas tran dly_l2_r_t when v(d_l_w2)='vdd/2' rise=1
.meas tran dly_l2_f_s when v(d_w2)='vdd/2' fall=1
.meas tran dly_l2_f_t when v(d_l_w2)='vdd/2' fall=1
.meas tran dly_l2_ps param='((dly_l2_r_t-dly_l2_r_s)+(dly_l2_f_t-dly_l2_f_s))*0.5e12'
.meas tran dly_l2_rf_ps param='((dly_l2_r_t-dly_l2_r_s)-(dly_l2_f_t-dly_l2_f_s))*1e12'
.meas tran dly_l3_r_s when v(d_w3)='vdd/2' rise=1
.meas tran dly_l3_r_t when v(d_l_w3)='vdd/2' rise=1
.meas tran dly_l3_f_s when v(d_w3)='vdd/2' fall=1
.meas tran dly_l3_f_t when v(d_l_w3)='vdd/2' fall=1
.meas tran dly_l3_ps param='((dly_l3_r_t-dly_l3_r_s)+(dly_l3_f_t-dly_l3_f_s))*0.5e12'
.meas tran dly_l3_rf_ps param='((dly_l3_r_t-dly_l3_r_s)-(dly_l3_f_t-dly_l3_f_s))*1e12'
.meas tran win0_ui param='(dly_l0_ps-dly_e0_ps)/400'
.meas tran win1_ui param='(dly_l1_ps-dly_e0_ps)/400'
.meas tran win2_ui param='(dly_l2_ps-dly_e0_ps)/400'
.meas tran win3_ui param='(dly_l3_ps-dly_e0_ps)/400'

* Late code 3 on the fourth rising edge of 1010 against the first, isolated one
.meas tran l3_1010_s when v(d_w3)='vdd/2' rise=4
.meas tran l3_1010_t when v(d_l_w3)='vdd/2' rise=4
.meas tran isi_l3_ps param='((l3_1010_t-l3_1010_s)-(dly_l3_r_t-dly_l3_r_s))*1e12'

* ------------------------------------------------------------------------------
* Window gates
* ------------------------------------------------------------------------------

.meas tran pe_pp_s when v(d_e_w0)='vdd/2' rise=1
.meas tran pe_pp_t when v(g_pp_w0)='vdd/2' fall=1
.meas tran pe_pp_ps param='(pe_pp_t-pe_pp_s)*1e12'
.meas tran pe_nn_s when v(d_e_w0)='vdd/2' rise=1
.meas tran pe_nn_t when v(g_nn_w0)='vdd/2' rise=1
.meas tran pe_nn_ps param='(pe_nn_t-pe_nn_s)*1e12'
.meas tran pe_pn_s when v(d_e_w0)='vdd/2' fall=1
.meas tran pe_pn_t when v(g_pn_w0)='vdd/2' fall=1
.meas tran pe_pn_ps param='(pe_pn_t-pe_pn_s)*1e12'
.meas tran pe_np_s when v(d_e_w0)='vdd/2' fall=1
.meas tran pe_np_t when v(g_np_w0)='vdd/2' rise=1
.meas tran pe_np_ps param='(pe_np_t-pe_np_s)*1e12'
.meas tran pe_pp_off_s when v(d_l_w0)='vdd/2' rise=1
.meas tran pe_pp_off_t when v(g_pp_w0)='vdd/2' rise=1
.meas tran pe_pp_off_ps param='(pe_pp_off_t-pe_pp_off_s)*1e12'
.meas tran pe_nn_off_s when v(d_l_w0)='vdd/2' rise=1
.meas tran pe_nn_off_t when v(g_nn_w0)='vdd/2' fall=1
.meas tran pe_nn_off_ps param='(pe_nn_off_t-pe_nn_off_s)*1e12'

.meas tran edge_pp_r trig v(g_pp_w0) val='vdd*0.2' rise=1 targ v(g_pp_w0) val='vdd*0.8' rise=1
.meas tran edge_pp_f trig v(g_pp_w0) val='vdd*0.8' fall=1 targ v(g_pp_w0) val='vdd*0.2' fall=1
.meas tran edge_pp_rise_ps param='edge_pp_r*1e12'
.meas tran edge_pp_fall_ps param='edge_pp_f*1e12'
.meas tran edge_pn_r trig v(g_pn_w0) val='vdd*0.2' rise=1 targ v(g_pn_w0) val='vdd*0.8' rise=1
.meas tran edge_pn_f trig v(g_pn_w0) val='vdd*0.8' fall=1 targ v(g_pn_w0) val='vdd*0.2' fall=1
.meas tran edge_pn_rise_ps param='edge_pn_r*1e12'
.meas tran edge_pn_fall_ps param='edge_pn_f*1e12'
.meas tran edge_np_r trig v(g_np_w0) val='vdd*0.2' rise=1 targ v(g_np_w0) val='vdd*0.8' rise=1
.meas tran edge_np_f trig v(g_np_w0) val='vdd*0.8' fall=1 targ v(g_np_w0) val='vdd*0.2' fall=1
.meas tran edge_np_rise_ps param='edge_np_r*1e12'
.meas tran edge_np_fall_ps param='edge_np_f*1e12'
.meas tran edge_nn_r trig v(g_nn_w0) val='vdd*0.2' rise=1 targ v(g_nn_w0) val='vdd*0.8' rise=1
.meas tran edge_nn_f trig v(g_nn_w0) val='vdd*0.8' fall=1 targ v(g_nn_w0) val='vdd*0.2' fall=1
.meas tran edge_nn_rise_ps param='edge_nn_r*1e12'
.meas tran edge_nn_fall_ps param='edge_nn_f*1e12'

* Fourth window of the 1010 run, 50 % to 50 %
.meas tran pw_pp0 trig v(g_pp_w0) val='vdd/2' fall=4 targ v(g_pp_w0) val='vdd/2' rise=4
.meas tran pw_nn0 trig v(g_nn_w0) val='vdd/2' rise=4 targ v(g_nn_w0) val='vdd/2' fall=4
.meas tran pw_pp0_ui param='pw_pp0/400e-12'
.meas tran pw_nn0_ui param='pw_nn0/400e-12'
.meas tran pw_pp1 trig v(g_pp_w1) val='vdd/2' fall=4 targ v(g_pp_w1) val='vdd/2' rise=4
.meas tran pw_nn1 trig v(g_nn_w1) val='vdd/2' rise=4 targ v(g_nn_w1) val='vdd/2' fall=4
.meas tran pw_pp1_ui param='pw_pp1/400e-12'
.meas tran pw_nn1_ui param='pw_nn1/400e-12'
.meas tran pw_pp2 trig v(g_pp_w2) val='vdd/2' fall=4 targ v(g_pp_w2) val='vdd/2' rise=4
.meas tran pw_nn2 trig v(g_nn_w2) val='vdd/2' rise=4 targ v(g_nn_w2) val='vdd/2' fall=4
.meas tran pw_pp2_ui param='pw_pp2/400e-12'
.meas tran pw_nn2_ui param='pw_nn2/400e-12'
.meas tran pw_pp3 trig v(g_pp_w3) val='vdd/2' fall=4 targ v(g_pp_w3) val='vdd/2' rise=4
.meas tran pw_nn3 trig v(g_nn_w3) val='vdd/2' rise=4 targ v(g_nn_w3) val='vdd/2' fall=4
.meas tran pw_pp3_ui param='pw_pp3/400e-12'
.meas tran pw_nn3_ui param='pw_nn3/400e-12'

* ------------------------------------------------------------------------------
* Gate windows, isolated edges, each data edge and their mean
* ------------------------------------------------------------------------------

* A rising data edge opens g_pp and g_nn, a falling one g_pn and g_np. Each
* delay is the mean of the pair's two gates from the data edge.

.meas tran op0_d_r when v(d_w0)='vdd/2' rise=1
.meas tran op0_d_f when v(d_w0)='vdd/2' fall=1
.meas tran op0_pp when v(g_pp_w0)='vdd/2' fall=1
.meas tran op0_nn when v(g_nn_w0)='vdd/2' rise=1
.meas tran op0_pn when v(g_pn_w0)='vdd/2' fall=1
.meas tran op0_np when v(g_np_w0)='vdd/2' rise=1
.meas tran gate_open_rise_ps_e0 param='((op0_pp+op0_nn)/2-op0_d_r)*1e12'
.meas tran gate_open_fall_ps_e0 param='((op0_pn+op0_np)/2-op0_d_f)*1e12'
.meas tran gate_open_ps_e0 param='(gate_open_rise_ps_e0+gate_open_fall_ps_e0)/2'

.meas tran op1_d_r when v(d_e1)='vdd/2' rise=1
.meas tran op1_d_f when v(d_e1)='vdd/2' fall=1
.meas tran op1_pp when v(g_pp_e1)='vdd/2' fall=1
.meas tran op1_nn when v(g_nn_e1)='vdd/2' rise=1
.meas tran op1_pn when v(g_pn_e1)='vdd/2' fall=1
.meas tran op1_np when v(g_np_e1)='vdd/2' rise=1
.meas tran gate_open_rise_ps_e1 param='((op1_pp+op1_nn)/2-op1_d_r)*1e12'
.meas tran gate_open_fall_ps_e1 param='((op1_pn+op1_np)/2-op1_d_f)*1e12'
.meas tran gate_open_ps_e1 param='(gate_open_rise_ps_e1+gate_open_fall_ps_e1)/2'

.meas tran op2_d_r when v(d_e2)='vdd/2' rise=1
.meas tran op2_d_f when v(d_e2)='vdd/2' fall=1
.meas tran op2_pp when v(g_pp_e2)='vdd/2' fall=1
.meas tran op2_nn when v(g_nn_e2)='vdd/2' rise=1
.meas tran op2_pn when v(g_pn_e2)='vdd/2' fall=1
.meas tran op2_np when v(g_np_e2)='vdd/2' rise=1
.meas tran gate_open_rise_ps_e2 param='((op2_pp+op2_nn)/2-op2_d_r)*1e12'
.meas tran gate_open_fall_ps_e2 param='((op2_pn+op2_np)/2-op2_d_f)*1e12'
.meas tran gate_open_ps_e2 param='(gate_open_rise_ps_e2+gate_open_fall_ps_e2)/2'

.meas tran op3_d_r when v(d_e3)='vdd/2' rise=1
.meas tran op3_d_f when v(d_e3)='vdd/2' fall=1
.meas tran op3_pp when v(g_pp_e3)='vdd/2' fall=1
.meas tran op3_nn when v(g_nn_e3)='vdd/2' rise=1
.meas tran op3_pn when v(g_pn_e3)='vdd/2' fall=1
.meas tran op3_np when v(g_np_e3)='vdd/2' rise=1
.meas tran gate_open_rise_ps_e3 param='((op3_pp+op3_nn)/2-op3_d_r)*1e12'
.meas tran gate_open_fall_ps_e3 param='((op3_pn+op3_np)/2-op3_d_f)*1e12'
.meas tran gate_open_ps_e3 param='(gate_open_rise_ps_e3+gate_open_fall_ps_e3)/2'

.meas tran cl0_d_r when v(d_w0)='vdd/2' rise=1
.meas tran cl0_d_f when v(d_w0)='vdd/2' fall=1
.meas tran cl0_pp when v(g_pp_w0)='vdd/2' rise=1
.meas tran cl0_nn when v(g_nn_w0)='vdd/2' fall=1
.meas tran cl0_pn when v(g_pn_w0)='vdd/2' rise=1
.meas tran cl0_np when v(g_np_w0)='vdd/2' fall=1
.meas tran gate_close_rise_ps_l0 param='((cl0_pp+cl0_nn)/2-cl0_d_r)*1e12'
.meas tran gate_close_fall_ps_l0 param='((cl0_pn+cl0_np)/2-cl0_d_f)*1e12'
.meas tran gate_close_ps_l0 param='(gate_close_rise_ps_l0+gate_close_fall_ps_l0)/2'

.meas tran cl1_d_r when v(d_w1)='vdd/2' rise=1
.meas tran cl1_d_f when v(d_w1)='vdd/2' fall=1
.meas tran cl1_pp when v(g_pp_w1)='vdd/2' rise=1
.meas tran cl1_nn when v(g_nn_w1)='vdd/2' fall=1
.meas tran cl1_pn when v(g_pn_w1)='vdd/2' rise=1
.meas tran cl1_np when v(g_np_w1)='vdd/2' fall=1
.meas tran gate_close_rise_ps_l1 param='((cl1_pp+cl1_nn)/2-cl1_d_r)*1e12'
.meas tran gate_close_fall_ps_l1 param='((cl1_pn+cl1_np)/2-cl1_d_f)*1e12'
.meas tran gate_close_ps_l1 param='(gate_close_rise_ps_l1+gate_close_fall_ps_l1)/2'

.meas tran cl2_d_r when v(d_w2)='vdd/2' rise=1
.meas tran cl2_d_f when v(d_w2)='vdd/2' fall=1
.meas tran cl2_pp when v(g_pp_w2)='vdd/2' rise=1
.meas tran cl2_nn when v(g_nn_w2)='vdd/2' fall=1
.meas tran cl2_pn when v(g_pn_w2)='vdd/2' rise=1
.meas tran cl2_np when v(g_np_w2)='vdd/2' fall=1
.meas tran gate_close_rise_ps_l2 param='((cl2_pp+cl2_nn)/2-cl2_d_r)*1e12'
.meas tran gate_close_fall_ps_l2 param='((cl2_pn+cl2_np)/2-cl2_d_f)*1e12'
.meas tran gate_close_ps_l2 param='(gate_close_rise_ps_l2+gate_close_fall_ps_l2)/2'

.meas tran cl3_d_r when v(d_w3)='vdd/2' rise=1
.meas tran cl3_d_f when v(d_w3)='vdd/2' fall=1
.meas tran cl3_pp when v(g_pp_w3)='vdd/2' rise=1
.meas tran cl3_nn when v(g_nn_w3)='vdd/2' fall=1
.meas tran cl3_pn when v(g_pn_w3)='vdd/2' rise=1
.meas tran cl3_np when v(g_np_w3)='vdd/2' fall=1
.meas tran gate_close_rise_ps_l3 param='((cl3_pp+cl3_nn)/2-cl3_d_r)*1e12'
.meas tran gate_close_fall_ps_l3 param='((cl3_pn+cl3_np)/2-cl3_d_f)*1e12'
.meas tran gate_close_ps_l3 param='(gate_close_rise_ps_l3+gate_close_fall_ps_l3)/2'

.meas tran gwin_e0_l0_ui param='(gate_close_ps_l0-gate_open_ps_e0)/400'
.meas tran gwin_e0_l1_ui param='(gate_close_ps_l1-gate_open_ps_e0)/400'
.meas tran gwin_e0_l2_ui param='(gate_close_ps_l2-gate_open_ps_e0)/400'
.meas tran gwin_e0_l3_ui param='(gate_close_ps_l3-gate_open_ps_e0)/400'
.meas tran gwin_e1_l0_ui param='(gate_close_ps_l0-gate_open_ps_e1)/400'
.meas tran gwin_e1_l1_ui param='(gate_close_ps_l1-gate_open_ps_e1)/400'
.meas tran gwin_e1_l2_ui param='(gate_close_ps_l2-gate_open_ps_e1)/400'
.meas tran gwin_e1_l3_ui param='(gate_close_ps_l3-gate_open_ps_e1)/400'
.meas tran gwin_e2_l0_ui param='(gate_close_ps_l0-gate_open_ps_e2)/400'
.meas tran gwin_e2_l1_ui param='(gate_close_ps_l1-gate_open_ps_e2)/400'
.meas tran gwin_e2_l2_ui param='(gate_close_ps_l2-gate_open_ps_e2)/400'
.meas tran gwin_e2_l3_ui param='(gate_close_ps_l3-gate_open_ps_e2)/400'
.meas tran gwin_e3_l0_ui param='(gate_close_ps_l0-gate_open_ps_e3)/400'
.meas tran gwin_e3_l1_ui param='(gate_close_ps_l1-gate_open_ps_e3)/400'
.meas tran gwin_e3_l2_ui param='(gate_close_ps_l2-gate_open_ps_e3)/400'
.meas tran gwin_e3_l3_ui param='(gate_close_ps_l3-gate_open_ps_e3)/400'

* Window after a rising data edge less the one after a falling edge
.meas tran gwin_rf_ps_e0_l0 param='(gate_close_rise_ps_l0-gate_open_rise_ps_e0)-(gate_close_fall_ps_l0-gate_open_fall_ps_e0)'
.meas tran gwin_rf_ps_e0_l1 param='(gate_close_rise_ps_l1-gate_open_rise_ps_e0)-(gate_close_fall_ps_l1-gate_open_fall_ps_e0)'
.meas tran gwin_rf_ps_e0_l2 param='(gate_close_rise_ps_l2-gate_open_rise_ps_e0)-(gate_close_fall_ps_l2-gate_open_fall_ps_e0)'
.meas tran gwin_rf_ps_e0_l3 param='(gate_close_rise_ps_l3-gate_open_rise_ps_e0)-(gate_close_fall_ps_l3-gate_open_fall_ps_e0)'

* Window opening against the main path, rising less falling data edge
.meas tran align_rf_ps_e0 param='(gate_open_rise_ps_e0-rep_rise_ps)-(gate_open_fall_ps_e0-rep_fall_ps)'
.meas tran align_rf_ps_e1 param='(gate_open_rise_ps_e1-rep_rise_ps)-(gate_open_fall_ps_e1-rep_fall_ps)'
.meas tran align_rf_ps_e2 param='(gate_open_rise_ps_e2-rep_rise_ps)-(gate_open_fall_ps_e2-rep_fall_ps)'
.meas tran align_rf_ps_e3 param='(gate_open_rise_ps_e3-rep_rise_ps)-(gate_open_fall_ps_e3-rep_fall_ps)'

* Late opening of the fourth 1010 window against the isolated one, as boost lost after a transition
.meas tran bl0_d1 when v(d_w0)='vdd/2' rise=1
.meas tran bl0_d4 when v(d_w0)='vdd/2' rise=4
.meas tran bl0_pp1 when v(g_pp_w0)='vdd/2' fall=1
.meas tran bl0_pp4 when v(g_pp_w0)='vdd/2' fall=4
.meas tran bl0_nn1 when v(g_nn_w0)='vdd/2' rise=1
.meas tran bl0_nn4 when v(g_nn_w0)='vdd/2' rise=4
.meas tran blank_ps_l0 param='((bl0_pp4+bl0_nn4)/2-bl0_d4-(bl0_pp1+bl0_nn1)/2+bl0_d1)*1e12'
.meas tran bl1_d1 when v(d_w1)='vdd/2' rise=1
.meas tran bl1_d4 when v(d_w1)='vdd/2' rise=4
.meas tran bl1_pp1 when v(g_pp_w1)='vdd/2' fall=1
.meas tran bl1_pp4 when v(g_pp_w1)='vdd/2' fall=4
.meas tran bl1_nn1 when v(g_nn_w1)='vdd/2' rise=1
.meas tran bl1_nn4 when v(g_nn_w1)='vdd/2' rise=4
.meas tran blank_ps_l1 param='((bl1_pp4+bl1_nn4)/2-bl1_d4-(bl1_pp1+bl1_nn1)/2+bl1_d1)*1e12'
.meas tran bl2_d1 when v(d_w2)='vdd/2' rise=1
.meas tran bl2_d4 when v(d_w2)='vdd/2' rise=4
.meas tran bl2_pp1 when v(g_pp_w2)='vdd/2' fall=1
.meas tran bl2_pp4 when v(g_pp_w2)='vdd/2' fall=4
.meas tran bl2_nn1 when v(g_nn_w2)='vdd/2' rise=1
.meas tran bl2_nn4 when v(g_nn_w2)='vdd/2' rise=4
.meas tran blank_ps_l2 param='((bl2_pp4+bl2_nn4)/2-bl2_d4-(bl2_pp1+bl2_nn1)/2+bl2_d1)*1e12'
.meas tran bl3_d1 when v(d_w3)='vdd/2' rise=1
.meas tran bl3_d4 when v(d_w3)='vdd/2' rise=4
.meas tran bl3_pp1 when v(g_pp_w3)='vdd/2' fall=1
.meas tran bl3_pp4 when v(g_pp_w3)='vdd/2' fall=4
.meas tran bl3_nn1 when v(g_nn_w3)='vdd/2' rise=1
.meas tran bl3_nn4 when v(g_nn_w3)='vdd/2' rise=4
.meas tran blank_ps_l3 param='((bl3_pp4+bl3_nn4)/2-bl3_d4-(bl3_pp1+bl3_nn1)/2+bl3_d1)*1e12'

* ------------------------------------------------------------------------------
* Supply current over the 1010 run, copy w3
* ------------------------------------------------------------------------------

.meas tran i_rep avg i(vrep) from=8200p to=10600p
.meas tran i_rep_ua param='-i_rep*1e6'
.meas tran i_early avg i(vearly) from=8200p to=10600p
.meas tran i_early_ua param='-i_early*1e6'
.meas tran i_late avg i(vlate) from=8200p to=10600p
.meas tran i_late_ua param='-i_late*1e6'
.meas tran i_pe avg i(vpe) from=8200p to=10600p
.meas tran i_pe_ua param='-i_pe*1e6'
.meas tran i_total_ua param='i_rep_ua+i_early_ua+i_late_ua+i_pe_ua'

.end
