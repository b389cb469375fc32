Aalspur delay-locked line bias block bench
* ==============================================================================
* window_lock.sp  Line window from the lock and from the bias block
* ==============================================================================

.include $ROOT/circuits/window_lock.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The lock leaves power-down at trelease. Data edges start at tdata, one
* segment a late code (3, 2, 1, 0), each with an isolated rising and falling
* edge once the late line's references have settled on the new code.
.param trelease = 5n
.param tdata    = 450n
.param seg      = 20n
.param tfinal   = 20n

* ------------------------------------------------------------------------------
* Supplies and bias block
* ------------------------------------------------------------------------------

vdd   vdd      0 {vdd}
vss   vss      0 0
vlock vdd_lock 0 {vdd}

* One 20 uA output feeds the lock's reference, two feed copy b as in the lane
xbias vss ibn_tx ibp_tx ibn_ref ibn_r ibn_e_bias ibn_l_b vref vdd vss bias
vam_b ibn_e_bias ibn_e_b 0

* ------------------------------------------------------------------------------
* Lock on the 625 MHz clock
* ------------------------------------------------------------------------------

* 625 MHz with 40 ps edges through 50 ohm into a tree-like buffer
vck  ck_src 0 pulse(0 {vdd} 1n 40p 40p 760p 1600p)
rck  ck_src ck_in 50
xckb_n ck2 ck_in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xckb_p ck2 ck_in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw_ck2 ck2 0 15f

vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)

xlock ck2 pd ibn_ref ibn_e_lock ibn_l_lock vdd_lock vss window_lock

vam_e ibn_e_lock ibn_e_a 0
vam_l ibn_l_lock ibn_l_a 0

* ------------------------------------------------------------------------------
* Serial data and late code
* ------------------------------------------------------------------------------

vdat dat 0 pwl(0 {vdd}
+ {tdata+8n}        {vdd} {tdata+8n+40p}        0 {tdata+12n}        0 {tdata+12n+40p}        {vdd}
+ {tdata+seg+8n}    {vdd} {tdata+seg+8n+40p}    0 {tdata+seg+12n}    0 {tdata+seg+12n+40p}    {vdd}
+ {tdata+2*seg+8n}  {vdd} {tdata+2*seg+8n+40p}  0 {tdata+2*seg+12n}  0 {tdata+2*seg+12n+40p}  {vdd}
+ {tdata+3*seg+8n}  {vdd} {tdata+3*seg+8n+40p}  0 {tdata+3*seg+12n}  0 {tdata+3*seg+12n+40p}  {vdd})

vl1 l1 0 pwl(0 {vdd} {tdata+2*seg} {vdd} {tdata+2*seg+100p} 0)
vl0 l0 0 pwl(0 {vdd} {tdata+seg} {vdd} {tdata+seg+100p} 0 {tdata+2*seg} 0 {tdata+2*seg+100p} {vdd}
+ {tdata+3*seg} {vdd} {tdata+3*seg+100p} 0)

* ------------------------------------------------------------------------------
* Copy a: lines on the lock
* ------------------------------------------------------------------------------

rdat_a dat in_a 50
xdrv_a_n d_a in_a vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_a_p d_a in_a vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_a d_a 0 30f

xearly_a d_a vss vss ibn_e_a de_a vdd vss dly_early
xlate_a  d_a l1  l0  ibn_l_a dl_a vdd vss dly_late
xpe_a de_a dl_a g_pp_a g_pn_a g_np_a g_nn_a steer_p_a steer_n_a vdd vss pe_gates
cw_de_a de_a 0 8f
cw_dl_a dl_a 0 8f
csteer_p_a steer_p_a 0 210f
csteer_n_a steer_n_a 0 65f

* ------------------------------------------------------------------------------
* Copy b: lines on the bias block, as in the lane
* ------------------------------------------------------------------------------

rdat_b dat in_b 50
xdrv_b_n d_b in_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv_b_p d_b in_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwire_b d_b 0 30f

xearly_b d_b vss vss ibn_e_b de_b vdd vss dly_early
xlate_b  d_b l1  l0  ibn_l_b dl_b vdd vss dly_late
xpe_b de_b dl_b g_pp_b g_pn_b g_np_b g_nn_b steer_p_b steer_n_b vdd vss pe_gates
cw_de_b de_b 0 8f
cw_dl_b dl_b 0 8f
csteer_p_b steer_p_b 0 210f
csteer_n_b steer_n_b 0 65f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

* The 25 ps ceiling moved no window by more than 0.006 UI against 5 ps.
.tran 25p {tdata+4*seg}

.csparam trelease = {trelease}
.csparam tdata    = {tdata}
.csparam tfinal   = {tfinal}
.csparam supply   = {vdd}

.control
run

let half   = supply/2
let t_from = tdata-tfinal

* ------------------------------------------------------------------------------
* Windows after the isolated edges of each late code
* ------------------------------------------------------------------------------

* Copy a, lines on the lock
meas tran a3_r trig v(de_a) val=$&half rise=1 targ v(dl_a) val=$&half rise=1
meas tran a3_f trig v(de_a) val=$&half fall=1 targ v(dl_a) val=$&half fall=1
meas tran a2_r trig v(de_a) val=$&half rise=2 targ v(dl_a) val=$&half rise=2
meas tran a2_f trig v(de_a) val=$&half fall=2 targ v(dl_a) val=$&half fall=2
meas tran a1_r trig v(de_a) val=$&half rise=3 targ v(dl_a) val=$&half rise=3
meas tran a1_f trig v(de_a) val=$&half fall=3 targ v(dl_a) val=$&half fall=3
meas tran a0_r trig v(de_a) val=$&half rise=4 targ v(dl_a) val=$&half rise=4
meas tran a0_f trig v(de_a) val=$&half fall=4 targ v(dl_a) val=$&half fall=4
let window_l3_ui    = (a3_r+a3_f)/800e-12
let window_l2_ui    = (a2_r+a2_f)/800e-12
let window_l1_ui    = (a1_r+a1_f)/800e-12
let window_l0_ui    = (a0_r+a0_f)/800e-12
let window_rf_ps_l3 = (a3_r-a3_f)*1e12
echo "window_l3_ui = $&window_l3_ui"
echo "window_l2_ui = $&window_l2_ui"
echo "window_l1_ui = $&window_l1_ui"
echo "window_l0_ui = $&window_l0_ui"
echo "window_rf_ps_l3 = $&window_rf_ps_l3"

* Copy b, lines on the bias block
meas tran b3_r trig v(de_b) val=$&half rise=1 targ v(dl_b) val=$&half rise=1
meas tran b3_f trig v(de_b) val=$&half fall=1 targ v(dl_b) val=$&half fall=1
meas tran b2_r trig v(de_b) val=$&half rise=2 targ v(dl_b) val=$&half rise=2
meas tran b2_f trig v(de_b) val=$&half fall=2 targ v(dl_b) val=$&half fall=2
meas tran b1_r trig v(de_b) val=$&half rise=3 targ v(dl_b) val=$&half rise=3
meas tran b1_f trig v(de_b) val=$&half fall=3 targ v(dl_b) val=$&half fall=3
meas tran b0_r trig v(de_b) val=$&half rise=4 targ v(dl_b) val=$&half rise=4
meas tran b0_f trig v(de_b) val=$&half fall=4 targ v(dl_b) val=$&half fall=4
let bias_window_l3_ui = (b3_r+b3_f)/800e-12
let bias_window_l2_ui = (b2_r+b2_f)/800e-12
let bias_window_l1_ui = (b1_r+b1_f)/800e-12
let bias_window_l0_ui = (b0_r+b0_f)/800e-12
echo "bias_window_l3_ui = $&bias_window_l3_ui"
echo "bias_window_l2_ui = $&bias_window_l2_ui"
echo "bias_window_l1_ui = $&bias_window_l1_ui"
echo "bias_window_l0_ui = $&bias_window_l0_ui"

* Early line delay, copy a
meas tran early_r trig v(d_a) val=$&half rise=1 targ v(de_a) val=$&half rise=1
meas tran early_f trig v(d_a) val=$&half fall=1 targ v(de_a) val=$&half fall=1
let early_e0_ps = (early_r+early_f)*0.5e12
echo "early_e0_ps = $&early_e0_ps"

* ------------------------------------------------------------------------------
* Lock state over the last stretch before the data
* ------------------------------------------------------------------------------

meas tran i_floor  avg i(vam_e)       from=1e-9    to=$&trelease
meas tran i_final  avg i(vam_e)       from=$&t_from to=$&tdata
meas tran i_max    max i(vam_e)       from=$&t_from to=$&tdata
meas tran i_min    min i(vam_e)       from=$&t_from to=$&tdata
meas tran i_out_l  avg i(vam_l)       from=$&t_from to=$&tdata
meas tran i_supply avg i(vlock)       from=$&t_from to=$&tdata
meas tran i_block  avg i(vam_b)       from=$&t_from to=$&tdata
meas tran xn_avg   avg v(xlock.xn)    from=$&t_from to=$&tdata
meas tran vctl_v   avg v(xlock.vctl)  from=$&t_from to=$&tdata
let lock_floor_ua     = i_floor*1e6
let lock_bias_ua      = i_final*1e6
let lock_ripple_pct   = (i_max-i_min)/i_final*100
let lock_supply_ua    = -i_supply*1e6
let lock_own_ua       = -(i_supply+i_final+i_out_l)*1e6
let bias_block_ua     = i_block*1e6
let replica_window_ui = (1-xn_avg/supply)*4
echo "lock_floor_ua = $&lock_floor_ua"
echo "lock_bias_ua = $&lock_bias_ua"
echo "lock_ripple_pct = $&lock_ripple_pct"
echo "lock_supply_ua = $&lock_supply_ua"
echo "lock_own_ua = $&lock_own_ua"
echo "bias_block_ua = $&bias_block_ua"
echo "replica_window_ui = $&replica_window_ui"

* Settling from power-down, the last exit from a 1 % band round the final bias
let deviation = abs(i(vam_e)/i_final-1)
meas tran t_settle when deviation=0.01 cross=last to=$&tdata
let lock_settle_ns     = (t_settle-trelease)*1e9
let lock_settle_cycles = (t_settle-trelease)/1.6e-9
echo "lock_settle_ns = $&lock_settle_ns"
echo "lock_settle_cycles = $&lock_settle_cycles"

* Bias 150 ns and 75 ns before the data against the final bias
let t_early = tdata-150e-9
let t_late  = tdata-75e-9
meas tran i_early find i(vam_e) at=$&t_early
meas tran i_late  find i(vam_e) at=$&t_late
let lock_error_150ns_pct = (i_early/i_final-1)*100
let lock_error_75ns_pct  = (i_late/i_final-1)*100
echo "lock_error_150ns_pct = $&lock_error_150ns_pct"
echo "lock_error_75ns_pct = $&lock_error_75ns_pct"
.endc

.end
