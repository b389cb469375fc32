Aalspur bias block testbench
* ==============================================================================
* bias.sp  Bias currents, references and start-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and power-down drive
* ------------------------------------------------------------------------------

Vbias_supply  bias_supply  0       {vdd}
Rbias_supply  bias_supply  vdd     1
Cbias_supply  vdd          0       100p

Vload_supply  load_supply  0       {vdd}
Rload_supply  load_supply  vdd_load 1
Cload_supply  vdd_load     0       100p

* pd is held at vdd at the start of the transient and released at 1 us
Vpd           pd_drive     0       dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd           pd_drive     pd      1k

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------

Xbias pd tx_n tx_p cm delay_r delay_e delay_l vref vdd 0 bias

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* NMOS diodes at about 10 uA/um, the density of the tail reference diodes
Vmeter_tx_n   tx_n         tx_n_load  0
Xload_tx_n    tx_n_load    tx_n_load  0 0 sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Cgate_tx_n    tx_n_load    0          5p

Vmeter_cm     cm           cm_load    0
Xload_cm      cm_load      cm_load    0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cgate_cm      cm_load      0          0.5p

Vmeter_r      delay_r      r_load     0
Xload_r       r_load       r_load     0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cgate_r       r_load       0          0.5p

Vmeter_e      delay_e      e_load     0
Xload_e       e_load       e_load     0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cgate_e       e_load       0          0.5p

Vmeter_l      delay_l      l_load     0
Xload_l       l_load       l_load     0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cgate_l       l_load       0          0.5p

* PMOS diode at the same density for the top tail reference
Vmeter_tx_p   tx_p_load    tx_p       0
Xload_tx_p    tx_p_load    tx_p_load  vdd_load vdd_load sg13_lv_pmos w=30u l=0.5u as=10.2p ad=10.2p ps=60.68u pd=60.68u
Cgate_tx_p    tx_p_load    vdd_load   5p

* CMFB amplifier input gate and wiring
Cvref         vref         0          50f

* ------------------------------------------------------------------------------
* Sheet resistance monitor
* ------------------------------------------------------------------------------

* A bench rppd at 0.5 V gives r, the sheet resistance over its typical value.
* It draws 9.81903 uA at the typical corner.
Vsheet        sheet        0          0.5
Xsheet        sheet        0          0 rppd w=0.5u l=100u

.control
set num_threads=1

* running operating point
op
let i_tx_n_ua   = i(vmeter_tx_n)*1e6
let i_tx_p_ua   = i(vmeter_tx_p)*1e6
let i_cm_ua     = i(vmeter_cm)*1e6
let i_r_ua      = i(vmeter_r)*1e6
let i_e_ua      = i(vmeter_e)*1e6
let i_l_ua      = i(vmeter_l)*1e6
let vref_v      = v(vref)
let v_ref_core  = v(xbias.vref_core)
let i_vdd_ua    = -i(vbias_supply)*1e6
let i_total_ua  = i_vdd_ua + i_tx_p_ua
let r_sheet     = 9.81903e-6/(-i(vsheet))
let i_tx_n_times_r = i_tx_n_ua*r_sheet
let i_tx_p_times_r = i_tx_p_ua*r_sheet
let v_tx_n      = v(tx_n)
let v_tx_p      = v(tx_p)
echo "i_tx_n_ua = $&i_tx_n_ua"
echo "i_tx_p_ua = $&i_tx_p_ua"
echo "i_cm_ua = $&i_cm_ua"
echo "i_r_ua = $&i_r_ua"
echo "i_e_ua = $&i_e_ua"
echo "i_l_ua = $&i_l_ua"
echo "vref_v = $&vref_v"
echo "v_ref_core = $&v_ref_core"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_total_ua = $&i_total_ua"
echo "r_sheet = $&r_sheet"
echo "i_tx_n_times_r_ua = $&i_tx_n_times_r"
echo "i_tx_p_times_r_ua = $&i_tx_p_times_r"
echo "v_port_tx_n = $&v_tx_n"
echo "v_port_tx_p = $&v_tx_p"

* power-down, then start-up
tran 1n 6u
meas tran i_tx_n_pd avg i(vmeter_tx_n) from=0.5u to=0.9u
meas tran i_tx_p_pd avg i(vmeter_tx_p) from=0.5u to=0.9u
meas tran i_cm_pd avg i(vmeter_cm) from=0.5u to=0.9u
meas tran i_r_pd avg i(vmeter_r) from=0.5u to=0.9u
meas tran i_vdd_pd avg i(vbias_supply) from=0.5u to=0.9u
meas tran i_tx_n_final avg i(vmeter_tx_n) from=5.5u to=6u
* settling is the last 1 % crossing after the release
let settle_error = abs(i(vmeter_tx_n)/i_tx_n_final - 1)
meas tran t_settled when settle_error=0.01 cross=last
let i_tx_n_pd_na  = i_tx_n_pd*1e9
let i_tx_p_pd_na  = i_tx_p_pd*1e9
let i_cm_pd_na    = i_cm_pd*1e9
let i_r_pd_na     = i_r_pd*1e9
let i_vdd_pd_na   = -i_vdd_pd*1e9
let startup_us    = (t_settled - 1.001e-6)*1e6
let final_vs_op   = i_tx_n_final*1e6/op1.i_tx_n_ua
echo "i_tx_n_pd_na = $&i_tx_n_pd_na"
echo "i_tx_p_pd_na = $&i_tx_p_pd_na"
echo "i_cm_pd_na = $&i_cm_pd_na"
echo "i_r_pd_na = $&i_r_pd_na"
echo "i_vdd_pd_na = $&i_vdd_pd_na"
echo "startup_tx_n_us = $&startup_us"
echo "startup_final_over_op = $&final_vs_op"
.endc

.end
