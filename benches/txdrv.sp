Aalspur txdrv block bench
* ==============================================================================
* txdrv.sp  Output stage and CMFB into a resistive load
* ==============================================================================

.param pe1_on=0 pe0_on=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
ibn_tx  vdd    ibn_tx 100u
ibp_tx  ibp_tx 0      100u
ibn_cm  vdd    ibn_cm 20u
vref_src vref_src 0 {vdd/2}
rref     vref_src vref 10k

* ------------------------------------------------------------------------------
* Emphasis setting
* ------------------------------------------------------------------------------

vpe1 pe1 0 {pe1_on*vdd}
vpe0 pe0 0 {pe0_on*vdd}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdrv gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb txp txn vcm_sense vdd 0 txdrv

* Steering drives from the window gates, as a NAND and a NOR, because the bench
* has no pe_gates to give them one stage early
xnand_n1 steer_p  g_pp nand_mid 0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_n2 nand_mid g_pn 0        0   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_pa steer_p  g_pp vdd      vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnand_pb steer_p  g_pn vdd      vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_p1  nor_mid  g_np vdd      vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_p2  steer_n  g_nn nor_mid  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnor_na  steer_n  g_np 0        0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor_nb  steer_n  g_nn 0        0   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcmfb vcm_sense vref ibn_cm vcmfb vdd 0 cmfb

* ------------------------------------------------------------------------------
* Pads and load
* ------------------------------------------------------------------------------

* The line and receiver are stood in for by 100 ohm and 300 fF per side.
cpad_p  txp 0 200f
cpad_n  txn 0 200f
rload   txp txn 100
cload_p txp 0 300f
cload_n txn 0 300f

* ------------------------------------------------------------------------------
* Gate drives
* ------------------------------------------------------------------------------

* Data: 32-bit runs, four 8-bit runs, then 1010. Each emphasis window opens
* with a transition and lasts 0.9 UI, as pe_gates drives it. The main P gates
* fall fast and rise slowly from the same instant, so they cross low. The main
* N gates rise fast and fall 30 ps later, so they cross high, as predrv drives
* them.
vgpp_src gpp_src 0 pwl(
+ 0.0p {vdd}  4170.0p {vdd}  4203.0p 0.15  16970.0p 0.15  17050.0p {vdd}  29770.0p {vdd}
+ 29803.0p 0.15  32970.0p 0.15  33050.0p {vdd}  36170.0p {vdd}  36203.0p 0.15  39370.0p 0.15
+ 39450.0p {vdd}  42570.0p {vdd}  42603.0p 0.15  42970.0p 0.15  43050.0p {vdd}  43370.0p {vdd}
+ 43403.0p 0.15  43770.0p 0.15  43850.0p {vdd}  44170.0p {vdd}  44203.0p 0.15  44570.0p 0.15
+ 44650.0p {vdd}  44970.0p {vdd}  45003.0p 0.15  45370.0p 0.15  45450.0p {vdd}  45770.0p {vdd}
+ 45803.0p 0.15  46170.0p 0.15  46250.0p {vdd}  46570.0p {vdd}  46603.0p 0.15  46970.0p 0.15
+ 47050.0p {vdd}  47370.0p {vdd}  47403.0p 0.15  47770.0p 0.15  47850.0p {vdd}  48170.0p {vdd}
+ 48203.0p 0.15  48570.0p 0.15  48650.0p {vdd}
+ )
rgpp gpp_src gpp 100

vgpn_src gpn_src 0 pwl(
+ 0.0p 0.15  4170.0p 0.15  4250.0p {vdd}  16970.0p {vdd}  17003.0p 0.15  29770.0p 0.15
+ 29850.0p {vdd}  32970.0p {vdd}  33003.0p 0.15  36170.0p 0.15  36250.0p {vdd}  39370.0p {vdd}
+ 39403.0p 0.15  42570.0p 0.15  42650.0p {vdd}  42970.0p {vdd}  43003.0p 0.15  43370.0p 0.15
+ 43450.0p {vdd}  43770.0p {vdd}  43803.0p 0.15  44170.0p 0.15  44250.0p {vdd}  44570.0p {vdd}
+ 44603.0p 0.15  44970.0p 0.15  45050.0p {vdd}  45370.0p {vdd}  45403.0p 0.15  45770.0p 0.15
+ 45850.0p {vdd}  46170.0p {vdd}  46203.0p 0.15  46570.0p 0.15  46650.0p {vdd}  46970.0p {vdd}
+ 47003.0p 0.15  47370.0p 0.15  47450.0p {vdd}  47770.0p {vdd}  47803.0p 0.15  48170.0p 0.15
+ 48250.0p {vdd}  48570.0p {vdd}  48603.0p 0.15
+ )
rgpn gpn_src gpn 100

vgnp_src gnp_src 0 pwl(
+ 0.0p {vdd}  4200.0p {vdd}  4233.0p 0.15  16970.0p 0.15  17003.0p {vdd}  29800.0p {vdd}
+ 29833.0p 0.15  32970.0p 0.15  33003.0p {vdd}  36200.0p {vdd}  36233.0p 0.15  39370.0p 0.15
+ 39403.0p {vdd}  42600.0p {vdd}  42633.0p 0.15  42970.0p 0.15  43003.0p {vdd}  43400.0p {vdd}
+ 43433.0p 0.15  43770.0p 0.15  43803.0p {vdd}  44200.0p {vdd}  44233.0p 0.15  44570.0p 0.15
+ 44603.0p {vdd}  45000.0p {vdd}  45033.0p 0.15  45370.0p 0.15  45403.0p {vdd}  45800.0p {vdd}
+ 45833.0p 0.15  46170.0p 0.15  46203.0p {vdd}  46600.0p {vdd}  46633.0p 0.15  46970.0p 0.15
+ 47003.0p {vdd}  47400.0p {vdd}  47433.0p 0.15  47770.0p 0.15  47803.0p {vdd}  48200.0p {vdd}
+ 48233.0p 0.15  48570.0p 0.15  48603.0p {vdd}
+ )
rgnp gnp_src gnp 100

vgnn_src gnn_src 0 pwl(
+ 0.0p 0.15  4170.0p 0.15  4203.0p {vdd}  17000.0p {vdd}  17033.0p 0.15  29770.0p 0.15
+ 29803.0p {vdd}  33000.0p {vdd}  33033.0p 0.15  36170.0p 0.15  36203.0p {vdd}  39400.0p {vdd}
+ 39433.0p 0.15  42570.0p 0.15  42603.0p {vdd}  43000.0p {vdd}  43033.0p 0.15  43370.0p 0.15
+ 43403.0p {vdd}  43800.0p {vdd}  43833.0p 0.15  44170.0p 0.15  44203.0p {vdd}  44600.0p {vdd}
+ 44633.0p 0.15  44970.0p 0.15  45003.0p {vdd}  45400.0p {vdd}  45433.0p 0.15  45770.0p 0.15
+ 45803.0p {vdd}  46200.0p {vdd}  46233.0p 0.15  46570.0p 0.15  46603.0p {vdd}  47000.0p {vdd}
+ 47033.0p 0.15  47370.0p 0.15  47403.0p {vdd}  47800.0p {vdd}  47833.0p 0.15  48170.0p 0.15
+ 48203.0p {vdd}  48600.0p {vdd}  48633.0p 0.15
+ )
rgnn gnn_src gnn 100

vg_pp_src g_pp_src 0 pwl(
+ 0.0p {vdd}  4171.0p {vdd}  4229.0p 0  4531.0p 0  4589.0p {vdd}  29771.0p {vdd}
+ 29829.0p 0  30131.0p 0  30189.0p {vdd}  36171.0p {vdd}  36229.0p 0  36531.0p 0
+ 36589.0p {vdd}  42571.0p {vdd}  42629.0p 0  42931.0p 0  42989.0p {vdd}  43371.0p {vdd}
+ 43429.0p 0  43731.0p 0  43789.0p {vdd}  44171.0p {vdd}  44229.0p 0  44531.0p 0
+ 44589.0p {vdd}  44971.0p {vdd}  45029.0p 0  45331.0p 0  45389.0p {vdd}  45771.0p {vdd}
+ 45829.0p 0  46131.0p 0  46189.0p {vdd}  46571.0p {vdd}  46629.0p 0  46931.0p 0
+ 46989.0p {vdd}  47371.0p {vdd}  47429.0p 0  47731.0p 0  47789.0p {vdd}  48171.0p {vdd}
+ 48229.0p 0  48531.0p 0  48589.0p {vdd}
+ )
rg_pp g_pp_src g_pp 100

vg_pn_src g_pn_src 0 pwl(
+ 0.0p {vdd}  16971.0p {vdd}  17029.0p 0  17331.0p 0  17389.0p {vdd}  32971.0p {vdd}
+ 33029.0p 0  33331.0p 0  33389.0p {vdd}  39371.0p {vdd}  39429.0p 0  39731.0p 0
+ 39789.0p {vdd}  42971.0p {vdd}  43029.0p 0  43331.0p 0  43389.0p {vdd}  43771.0p {vdd}
+ 43829.0p 0  44131.0p 0  44189.0p {vdd}  44571.0p {vdd}  44629.0p 0  44931.0p 0
+ 44989.0p {vdd}  45371.0p {vdd}  45429.0p 0  45731.0p 0  45789.0p {vdd}  46171.0p {vdd}
+ 46229.0p 0  46531.0p 0  46589.0p {vdd}  46971.0p {vdd}  47029.0p 0  47331.0p 0
+ 47389.0p {vdd}  47771.0p {vdd}  47829.0p 0  48131.0p 0  48189.0p {vdd}  48571.0p {vdd}
+ 48629.0p 0  48931.0p 0  48989.0p {vdd}
+ )
rg_pn g_pn_src g_pn 100

vg_np_src g_np_src 0 pwl(
+ 0.0p 0  16971.0p 0  17029.0p {vdd}  17331.0p {vdd}  17389.0p 0  32971.0p 0
+ 33029.0p {vdd}  33331.0p {vdd}  33389.0p 0  39371.0p 0  39429.0p {vdd}  39731.0p {vdd}
+ 39789.0p 0  42971.0p 0  43029.0p {vdd}  43331.0p {vdd}  43389.0p 0  43771.0p 0
+ 43829.0p {vdd}  44131.0p {vdd}  44189.0p 0  44571.0p 0  44629.0p {vdd}  44931.0p {vdd}
+ 44989.0p 0  45371.0p 0  45429.0p {vdd}  45731.0p {vdd}  45789.0p 0  46171.0p 0
+ 46229.0p {vdd}  46531.0p {vdd}  46589.0p 0  46971.0p 0  47029.0p {vdd}  47331.0p {vdd}
+ 47389.0p 0  47771.0p 0  47829.0p {vdd}  48131.0p {vdd}  48189.0p 0  48571.0p 0
+ 48629.0p {vdd}  48931.0p {vdd}  48989.0p 0
+ )
rg_np g_np_src g_np 100

vg_nn_src g_nn_src 0 pwl(
+ 0.0p 0  4171.0p 0  4229.0p {vdd}  4531.0p {vdd}  4589.0p 0  29771.0p 0
+ 29829.0p {vdd}  30131.0p {vdd}  30189.0p 0  36171.0p 0  36229.0p {vdd}  36531.0p {vdd}
+ 36589.0p 0  42571.0p 0  42629.0p {vdd}  42931.0p {vdd}  42989.0p 0  43371.0p 0
+ 43429.0p {vdd}  43731.0p {vdd}  43789.0p 0  44171.0p 0  44229.0p {vdd}  44531.0p {vdd}
+ 44589.0p 0  44971.0p 0  45029.0p {vdd}  45331.0p {vdd}  45389.0p 0  45771.0p 0
+ 45829.0p {vdd}  46131.0p {vdd}  46189.0p 0  46571.0p 0  46629.0p {vdd}  46931.0p {vdd}
+ 46989.0p 0  47371.0p 0  47429.0p {vdd}  47731.0p {vdd}  47789.0p 0  48171.0p 0
+ 48229.0p {vdd}  48531.0p {vdd}  48589.0p 0
+ )
rg_nn g_nn_src g_nn 100

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
let nfail_total = 0

* pe_cur 0
alterparam pe1_on=0
alterparam pe0_on=0
reset
tran 1p 49.50n 0 2p
set run0 = $curplot
let nfail = 0
let vdiff = v(txp) - v(txn)
let vcm = (v(txp) + v(txn))/2
let isupply = -i(vsupply)
let hi32 = -999
meas tran hi32 avg vdiff from=16.6800n to=16.9600n
let lo32 = -999
meas tran lo32 avg vdiff from=29.4800n to=29.7600n
let cm_hi = -999
meas tran cm_hi avg vcm from=16.6800n to=16.9600n
let cm_lo = -999
meas tran cm_lo avg vcm from=29.4800n to=29.7600n
let peak_hi = -999
meas tran peak_hi max vdiff from=36.2000n to=36.6000n
let peak_lo = -999
meas tran peak_lo min vdiff from=39.4000n to=39.8000n
let end_hi = -999
meas tran end_hi avg vdiff from=39.0800n to=39.3600n
let end_lo = -999
meas tran end_lo avg vdiff from=42.2800n to=42.5600n
let idd = -999
meas tran idd avg isupply from=1.0000n to=49.0000n
let lev20 = lo32 + 0.2*(hi32 - lo32)
let lev80 = lo32 + 0.8*(hi32 - lo32)
let lev20f = hi32 - 0.2*(hi32 - lo32)
let lev80f = hi32 - 0.8*(hi32 - lo32)
let rise20 = -999
meas tran rise20 when vdiff=$&lev20 rise=1 from=29.6800n to=30.2000n
let rise80 = -999
meas tran rise80 when vdiff=$&lev80 rise=1 from=29.6800n to=30.2000n
let fall20 = -999
meas tran fall20 when vdiff=$&lev20f fall=1 from=16.8800n to=17.4000n
let fall80 = -999
meas tran fall80 when vdiff=$&lev80f fall=1 from=16.8800n to=17.4000n
let q_main_p = -999
meas tran q_main_p integ i(vgpp_src) from=16.8800n to=17.2800n
let q_main_n = -999
meas tran q_main_n integ i(vgnp_src) from=16.8800n to=17.2800n
let boost = 20*log10((peak_hi - peak_lo)/(end_hi - end_lo))
if hi32 = -999
  let nfail = nfail + 1
  echo "failed measure hi32 at pe_cur 0"
end
if lo32 = -999
  let nfail = nfail + 1
  echo "failed measure lo32 at pe_cur 0"
end
if cm_hi = -999
  let nfail = nfail + 1
  echo "failed measure cm_hi at pe_cur 0"
end
if cm_lo = -999
  let nfail = nfail + 1
  echo "failed measure cm_lo at pe_cur 0"
end
if peak_hi = -999
  let nfail = nfail + 1
  echo "failed measure peak_hi at pe_cur 0"
end
if peak_lo = -999
  let nfail = nfail + 1
  echo "failed measure peak_lo at pe_cur 0"
end
if end_hi = -999
  let nfail = nfail + 1
  echo "failed measure end_hi at pe_cur 0"
end
if end_lo = -999
  let nfail = nfail + 1
  echo "failed measure end_lo at pe_cur 0"
end
if idd = -999
  let nfail = nfail + 1
  echo "failed measure idd at pe_cur 0"
end
if rise20 = -999
  let nfail = nfail + 1
  echo "failed measure rise20 at pe_cur 0"
end
if rise80 = -999
  let nfail = nfail + 1
  echo "failed measure rise80 at pe_cur 0"
end
if fall20 = -999
  let nfail = nfail + 1
  echo "failed measure fall20 at pe_cur 0"
end
if fall80 = -999
  let nfail = nfail + 1
  echo "failed measure fall80 at pe_cur 0"
end
if q_main_p = -999
  let nfail = nfail + 1
  echo "failed measure q_main_p at pe_cur 0"
end
if q_main_n = -999
  let nfail = nfail + 1
  echo "failed measure q_main_n at pe_cur 0"
end

* pe_cur 1
alterparam pe1_on=0
alterparam pe0_on=1
reset
tran 1p 49.50n 0 2p
set run1 = $curplot
let nfail = 0
let vdiff = v(txp) - v(txn)
let vcm = (v(txp) + v(txn))/2
let isupply = -i(vsupply)
let hi32 = -999
meas tran hi32 avg vdiff from=16.6800n to=16.9600n
let lo32 = -999
meas tran lo32 avg vdiff from=29.4800n to=29.7600n
let cm_hi = -999
meas tran cm_hi avg vcm from=16.6800n to=16.9600n
let cm_lo = -999
meas tran cm_lo avg vcm from=29.4800n to=29.7600n
let peak_hi = -999
meas tran peak_hi max vdiff from=36.2000n to=36.6000n
let peak_lo = -999
meas tran peak_lo min vdiff from=39.4000n to=39.8000n
let end_hi = -999
meas tran end_hi avg vdiff from=39.0800n to=39.3600n
let end_lo = -999
meas tran end_lo avg vdiff from=42.2800n to=42.5600n
let idd = -999
meas tran idd avg isupply from=1.0000n to=49.0000n
let boost = 20*log10((peak_hi - peak_lo)/(end_hi - end_lo))
if hi32 = -999
  let nfail = nfail + 1
  echo "failed measure hi32 at pe_cur 1"
end
if lo32 = -999
  let nfail = nfail + 1
  echo "failed measure lo32 at pe_cur 1"
end
if cm_hi = -999
  let nfail = nfail + 1
  echo "failed measure cm_hi at pe_cur 1"
end
if cm_lo = -999
  let nfail = nfail + 1
  echo "failed measure cm_lo at pe_cur 1"
end
if peak_hi = -999
  let nfail = nfail + 1
  echo "failed measure peak_hi at pe_cur 1"
end
if peak_lo = -999
  let nfail = nfail + 1
  echo "failed measure peak_lo at pe_cur 1"
end
if end_hi = -999
  let nfail = nfail + 1
  echo "failed measure end_hi at pe_cur 1"
end
if end_lo = -999
  let nfail = nfail + 1
  echo "failed measure end_lo at pe_cur 1"
end
if idd = -999
  let nfail = nfail + 1
  echo "failed measure idd at pe_cur 1"
end

* pe_cur 2
alterparam pe1_on=1
alterparam pe0_on=0
reset
tran 1p 49.50n 0 2p
set run2 = $curplot
let nfail = 0
let vdiff = v(txp) - v(txn)
let vcm = (v(txp) + v(txn))/2
let isupply = -i(vsupply)
let hi32 = -999
meas tran hi32 avg vdiff from=16.6800n to=16.9600n
let lo32 = -999
meas tran lo32 avg vdiff from=29.4800n to=29.7600n
let cm_hi = -999
meas tran cm_hi avg vcm from=16.6800n to=16.9600n
let cm_lo = -999
meas tran cm_lo avg vcm from=29.4800n to=29.7600n
let peak_hi = -999
meas tran peak_hi max vdiff from=36.2000n to=36.6000n
let peak_lo = -999
meas tran peak_lo min vdiff from=39.4000n to=39.8000n
let end_hi = -999
meas tran end_hi avg vdiff from=39.0800n to=39.3600n
let end_lo = -999
meas tran end_lo avg vdiff from=42.2800n to=42.5600n
let idd = -999
meas tran idd avg isupply from=1.0000n to=49.0000n
let boost = 20*log10((peak_hi - peak_lo)/(end_hi - end_lo))
if hi32 = -999
  let nfail = nfail + 1
  echo "failed measure hi32 at pe_cur 2"
end
if lo32 = -999
  let nfail = nfail + 1
  echo "failed measure lo32 at pe_cur 2"
end
if cm_hi = -999
  let nfail = nfail + 1
  echo "failed measure cm_hi at pe_cur 2"
end
if cm_lo = -999
  let nfail = nfail + 1
  echo "failed measure cm_lo at pe_cur 2"
end
if peak_hi = -999
  let nfail = nfail + 1
  echo "failed measure peak_hi at pe_cur 2"
end
if peak_lo = -999
  let nfail = nfail + 1
  echo "failed measure peak_lo at pe_cur 2"
end
if end_hi = -999
  let nfail = nfail + 1
  echo "failed measure end_hi at pe_cur 2"
end
if end_lo = -999
  let nfail = nfail + 1
  echo "failed measure end_lo at pe_cur 2"
end
if idd = -999
  let nfail = nfail + 1
  echo "failed measure idd at pe_cur 2"
end

* pe_cur 3
alterparam pe1_on=1
alterparam pe0_on=1
reset
tran 1p 49.50n 0 2p
set run3 = $curplot
let nfail = 0
let vdiff = v(txp) - v(txn)
let vcm = (v(txp) + v(txn))/2
let isupply = -i(vsupply)
let hi32 = -999
meas tran hi32 avg vdiff from=16.6800n to=16.9600n
let lo32 = -999
meas tran lo32 avg vdiff from=29.4800n to=29.7600n
let cm_hi = -999
meas tran cm_hi avg vcm from=16.6800n to=16.9600n
let cm_lo = -999
meas tran cm_lo avg vcm from=29.4800n to=29.7600n
let peak_hi = -999
meas tran peak_hi max vdiff from=36.2000n to=36.6000n
let peak_lo = -999
meas tran peak_lo min vdiff from=39.4000n to=39.8000n
let end_hi = -999
meas tran end_hi avg vdiff from=39.0800n to=39.3600n
let end_lo = -999
meas tran end_lo avg vdiff from=42.2800n to=42.5600n
let idd = -999
meas tran idd avg isupply from=1.0000n to=49.0000n
let vds_mp = v(vdd) - v(xdrv.tail_mp)
let vmin_mp_a = -999
meas tran vmin_mp_a min vds_mp from=36.3000n to=36.5400n
let vmin_mp_b = -999
meas tran vmin_mp_b min vds_mp from=39.5000n to=39.7400n
let vds_mn = v(xdrv.tail_mn)
let vmin_mn_a = -999
meas tran vmin_mn_a min vds_mn from=36.3000n to=36.5400n
let vmin_mn_b = -999
meas tran vmin_mn_b min vds_mn from=39.5000n to=39.7400n
let vds_ep0 = v(vdd) - v(xdrv.tail_ep0)
let vmin_ep0_a = -999
meas tran vmin_ep0_a min vds_ep0 from=36.3000n to=36.5400n
let vmin_ep0_b = -999
meas tran vmin_ep0_b min vds_ep0 from=39.5000n to=39.7400n
let vds_en0 = v(xdrv.tail_en0)
let vmin_en0_a = -999
meas tran vmin_en0_a min vds_en0 from=36.3000n to=36.5400n
let vmin_en0_b = -999
meas tran vmin_en0_b min vds_en0 from=39.5000n to=39.7400n
let vds_ep1 = v(vdd) - v(xdrv.tail_ep1)
let vmin_ep1_a = -999
meas tran vmin_ep1_a min vds_ep1 from=36.3000n to=36.5400n
let vmin_ep1_b = -999
meas tran vmin_ep1_b min vds_ep1 from=39.5000n to=39.7400n
let vds_en1 = v(xdrv.tail_en1)
let vmin_en1_a = -999
meas tran vmin_en1_a min vds_en1 from=36.3000n to=36.5400n
let vmin_en1_b = -999
meas tran vmin_en1_b min vds_en1 from=39.5000n to=39.7400n
let vidle_ep0 = -999
meas tran vidle_ep0 min vds_ep0 from=35.8400n to=36.1600n
let vidle_en0 = -999
meas tran vidle_en0 min vds_en0 from=35.8400n to=36.1600n
let vidle_ep1 = -999
meas tran vidle_ep1 min vds_ep1 from=35.8400n to=36.1600n
let vidle_en1 = -999
meas tran vidle_en1 min vds_en1 from=35.8400n to=36.1600n
let q_gpp = -999
meas tran q_gpp integ i(vg_pp_src) from=36.0800n to=36.4800n
let q_gnn = -999
meas tran q_gnn integ i(vg_nn_src) from=36.0800n to=36.4800n
let q_gpn = -999
meas tran q_gpn integ i(vg_pn_src) from=39.2800n to=39.6800n
let q_gnp = -999
meas tran q_gnp integ i(vg_np_src) from=39.2800n to=39.6800n
let boost = 20*log10((peak_hi - peak_lo)/(end_hi - end_lo))
if hi32 = -999
  let nfail = nfail + 1
  echo "failed measure hi32 at pe_cur 3"
end
if lo32 = -999
  let nfail = nfail + 1
  echo "failed measure lo32 at pe_cur 3"
end
if cm_hi = -999
  let nfail = nfail + 1
  echo "failed measure cm_hi at pe_cur 3"
end
if cm_lo = -999
  let nfail = nfail + 1
  echo "failed measure cm_lo at pe_cur 3"
end
if peak_hi = -999
  let nfail = nfail + 1
  echo "failed measure peak_hi at pe_cur 3"
end
if peak_lo = -999
  let nfail = nfail + 1
  echo "failed measure peak_lo at pe_cur 3"
end
if end_hi = -999
  let nfail = nfail + 1
  echo "failed measure end_hi at pe_cur 3"
end
if end_lo = -999
  let nfail = nfail + 1
  echo "failed measure end_lo at pe_cur 3"
end
if idd = -999
  let nfail = nfail + 1
  echo "failed measure idd at pe_cur 3"
end
if vmin_mp_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_mp_a at pe_cur 3"
end
if vmin_mp_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_mp_b at pe_cur 3"
end
if vmin_mn_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_mn_a at pe_cur 3"
end
if vmin_mn_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_mn_b at pe_cur 3"
end
if vmin_ep0_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_ep0_a at pe_cur 3"
end
if vmin_ep0_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_ep0_b at pe_cur 3"
end
if vmin_en0_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_en0_a at pe_cur 3"
end
if vmin_en0_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_en0_b at pe_cur 3"
end
if vmin_ep1_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_ep1_a at pe_cur 3"
end
if vmin_ep1_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_ep1_b at pe_cur 3"
end
if vmin_en1_a = -999
  let nfail = nfail + 1
  echo "failed measure vmin_en1_a at pe_cur 3"
end
if vmin_en1_b = -999
  let nfail = nfail + 1
  echo "failed measure vmin_en1_b at pe_cur 3"
end
if vidle_ep0 = -999
  let nfail = nfail + 1
  echo "failed measure vidle_ep0 at pe_cur 3"
end
if vidle_en0 = -999
  let nfail = nfail + 1
  echo "failed measure vidle_en0 at pe_cur 3"
end
if vidle_ep1 = -999
  let nfail = nfail + 1
  echo "failed measure vidle_ep1 at pe_cur 3"
end
if vidle_en1 = -999
  let nfail = nfail + 1
  echo "failed measure vidle_en1 at pe_cur 3"
end
if q_gpp = -999
  let nfail = nfail + 1
  echo "failed measure q_gpp at pe_cur 3"
end
if q_gnn = -999
  let nfail = nfail + 1
  echo "failed measure q_gnn at pe_cur 3"
end
if q_gpn = -999
  let nfail = nfail + 1
  echo "failed measure q_gpn at pe_cur 3"
end
if q_gnp = -999
  let nfail = nfail + 1
  echo "failed measure q_gnp at pe_cur 3"
end

* figures
let nfail_total = {$run0}.nfail + {$run1}.nfail + {$run2}.nfail + {$run3}.nfail
let swing_mvppd = 1000*({$run0}.hi32 - {$run0}.lo32)
let vcm_v = ({$run0}.cm_hi + {$run0}.cm_lo)/2
let boost0_db = {$run0}.boost
let swing0 = 1000*({$run0}.hi32 - {$run0}.lo32)
let vcm0 = ({$run0}.cm_hi + {$run0}.cm_lo)/2
let idd0 = 1000*{$run0}.idd
let boost1_db = {$run1}.boost
let swing1 = 1000*({$run1}.hi32 - {$run1}.lo32)
let vcm1 = ({$run1}.cm_hi + {$run1}.cm_lo)/2
let idd1 = 1000*{$run1}.idd
let boost2_db = {$run2}.boost
let swing2 = 1000*({$run2}.hi32 - {$run2}.lo32)
let vcm2 = ({$run2}.cm_hi + {$run2}.cm_lo)/2
let idd2 = 1000*{$run2}.idd
let boost3_db = {$run3}.boost
let swing3 = 1000*({$run3}.hi32 - {$run3}.lo32)
let vcm3 = ({$run3}.cm_hi + {$run3}.cm_lo)/2
let idd3 = 1000*{$run3}.idd
let step1 = boost1_db - boost0_db
let step2 = boost2_db - boost1_db
let step3 = boost3_db - boost2_db
let boost_step_min_db = min(vecmin(step1), min(vecmin(step2), vecmin(step3)))
let tail_vds_min_v = min(min(min(min(min(min(min(min(min(min(min({$run3}.vmin_mp_a, {$run3}.vmin_mp_b), {$run3}.vmin_mn_a), {$run3}.vmin_mn_b), {$run3}.vmin_ep0_a), {$run3}.vmin_ep0_b), {$run3}.vmin_en0_a), {$run3}.vmin_en0_b), {$run3}.vmin_ep1_a), {$run3}.vmin_ep1_b), {$run3}.vmin_en1_a), {$run3}.vmin_en1_b)
let tail_vds_idle_min_v = min(min({$run3}.vidle_ep0, {$run3}.vidle_en0), min({$run3}.vidle_ep1, {$run3}.vidle_en1))
let edge_rise_ps = 1e12*({$run0}.rise80 - {$run0}.rise20)
let edge_fall_ps = 1e12*({$run0}.fall80 - {$run0}.fall20)
let edge_ps = max(edge_rise_ps, edge_fall_ps)
let swing_min_mvppd = min(min(swing0, swing1), min(swing2, swing3))
let swing_max_mvppd = max(max(swing0, swing1), max(swing2, swing3))
let vcm_min_v = min(min(vcm0, vcm1), min(vcm2, vcm3))
let vcm_max_v = max(max(vcm0, vcm1), max(vcm2, vcm3))
let gate_main_p_ff = 1e15*abs({$run0}.q_main_p)/({$run0}.v(vdd)[0] - 0.15)
let gate_main_n_ff = 1e15*abs({$run0}.q_main_n)/({$run0}.v(vdd)[0] - 0.15)
let gate_gpp_ff = 1e15*abs({$run3}.q_gpp)/{$run3}.v(vdd)[0]
let gate_gpn_ff = 1e15*abs({$run3}.q_gpn)/{$run3}.v(vdd)[0]
let gate_gnp_ff = 1e15*abs({$run3}.q_gnp)/{$run3}.v(vdd)[0]
let gate_gnn_ff = 1e15*abs({$run3}.q_gnn)/{$run3}.v(vdd)[0]
let supply_ma = idd3
let supply_pe0_ma = idd0
echo "measure_failures = $&nfail_total"
if nfail_total = 0
  echo "swing_mvppd = $&swing_mvppd"
  echo "vcm_v = $&vcm_v"
  echo "boost0_db = $&boost0_db"
  echo "boost1_db = $&boost1_db"
  echo "boost2_db = $&boost2_db"
  echo "boost3_db = $&boost3_db"
  echo "boost_step_min_db = $&boost_step_min_db"
  echo "tail_vds_min_v = $&tail_vds_min_v"
  echo "tail_vds_idle_min_v = $&tail_vds_idle_min_v"
  echo "edge_ps = $&edge_ps"
  echo "edge_rise_ps = $&edge_rise_ps"
  echo "edge_fall_ps = $&edge_fall_ps"
  echo "supply_ma = $&supply_ma"
  echo "supply_pe0_ma = $&supply_pe0_ma"
  echo "swing_min_mvppd = $&swing_min_mvppd"
  echo "swing_max_mvppd = $&swing_max_mvppd"
  echo "vcm_min_v = $&vcm_min_v"
  echo "vcm_max_v = $&vcm_max_v"
  echo "gate_main_p_ff = $&gate_main_p_ff"
  echo "gate_main_n_ff = $&gate_main_n_ff"
  echo "gate_gpp_ff = $&gate_gpp_ff"
  echo "gate_gpn_ff = $&gate_gpn_ff"
  echo "gate_gnp_ff = $&gate_gnp_ff"
  echo "gate_gnn_ff = $&gate_gnn_ff"
end
.endc

.end
