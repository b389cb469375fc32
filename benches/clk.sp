Clock path testbench
* ==============================================================================
* clk.sp  Clock receiver, duty corrector and clock generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd        vdd        0   {vdd}
vdd_ckin   vdd_ckin   0   {vdd}
vdd_dcc    vdd_dcc    0   {vdd}
vdd_ckgen  vdd_ckgen  0   {vdd}

* ------------------------------------------------------------------------------
* Bench clocks, 1.25 GHz with 50 ps edges
* ------------------------------------------------------------------------------
* Pulse widths are the high time at the half level less one edge.
vck50      src50      0   pulse(0 {vdd} 100p 50p 50p 350p 800p)
vck46      src46      0   pulse(0 {vdd} 100p 50p 50p 318p 800p)

* ------------------------------------------------------------------------------
* Clock chains at static codes
* ------------------------------------------------------------------------------
* The first chain has its own supplies for the cell currents. Each ck carries
* a latch_mux clock pin (15 fF), the first div2 (5 fF) and 20 fF of wire, each
* ckb the same less the div2, and both drive a duty filter.

* d50_zero, code 7
rs_d50_zero      src50      in_d50_zero   50
xckin_d50_zero   in_d50_zero   buf_d50_zero   vdd_ckin 0 ckin
xdcc_d50_zero    buf_d50_zero  0 0 vdd vdd vdd  dc_d50_zero  vdd_dcc 0 dcc
xckgen_d50_zero  dc_d50_zero   ck_d50_zero  ckb_d50_zero  vdd_ckgen 0 ckgen
xfilt_d50_zero   ck_d50_zero   ckb_d50_zero  vfp_d50_zero  vfn_d50_zero  vdd 0 duty_filt
cck_d50_zero     ck_d50_zero   0   40f
cckb_d50_zero    ckb_d50_zero  0   35f

* d50_min, code 0
rs_d50_min      src50      in_d50_min   50
xckin_d50_min   in_d50_min   buf_d50_min   vdd 0 ckin
xdcc_d50_min    buf_d50_min  0 0 0 0 0  dc_d50_min  vdd 0 dcc
xckgen_d50_min  dc_d50_min   ck_d50_min  ckb_d50_min  vdd 0 ckgen
xfilt_d50_min   ck_d50_min   ckb_d50_min  vfp_d50_min  vfn_d50_min  vdd 0 duty_filt
cck_d50_min     ck_d50_min   0   40f
cckb_d50_min    ckb_d50_min  0   35f

* d50_max, code 31
rs_d50_max      src50      in_d50_max   50
xckin_d50_max   in_d50_max   buf_d50_max   vdd 0 ckin
xdcc_d50_max    buf_d50_max  vdd vdd vdd vdd vdd  dc_d50_max  vdd 0 dcc
xckgen_d50_max  dc_d50_max   ck_d50_max  ckb_d50_max  vdd 0 ckgen
xfilt_d50_max   ck_d50_max   ckb_d50_max  vfp_d50_max  vfn_d50_max  vdd 0 duty_filt
cck_d50_max     ck_d50_max   0   40f
cckb_d50_max    ckb_d50_max  0   35f

* d46_zero, code 7
rs_d46_zero      src46      in_d46_zero   50
xckin_d46_zero   in_d46_zero   buf_d46_zero   vdd 0 ckin
xdcc_d46_zero    buf_d46_zero  0 0 vdd vdd vdd  dc_d46_zero  vdd 0 dcc
xckgen_d46_zero  dc_d46_zero   ck_d46_zero  ckb_d46_zero  vdd 0 ckgen
xfilt_d46_zero   ck_d46_zero   ckb_d46_zero  vfp_d46_zero  vfn_d46_zero  vdd 0 duty_filt
cck_d46_zero     ck_d46_zero   0   40f
cckb_d46_zero    ckb_d46_zero  0   35f

* d46_fix, code 18
rs_d46_fix      src46      in_d46_fix   50
xckin_d46_fix   in_d46_fix   buf_d46_fix   vdd 0 ckin
xdcc_d46_fix    buf_d46_fix  vdd 0 0 vdd 0  dc_d46_fix  vdd 0 dcc
xckgen_d46_fix  dc_d46_fix   ck_d46_fix  ckb_d46_fix  vdd 0 ckgen
xfilt_d46_fix   ck_d46_fix   ckb_d46_fix  vfp_d46_fix  vfn_d46_fix  vdd 0 duty_filt
cck_d46_fix     ck_d46_fix   0   40f
cckb_d46_fix    ckb_d46_fix  0   35f

* d46_min, code 0
rs_d46_min      src46      in_d46_min   50
xckin_d46_min   in_d46_min   buf_d46_min   vdd 0 ckin
xdcc_d46_min    buf_d46_min  0 0 0 0 0  dc_d46_min  vdd 0 dcc
xckgen_d46_min  dc_d46_min   ck_d46_min  ckb_d46_min  vdd 0 ckgen
xfilt_d46_min   ck_d46_min   ckb_d46_min  vfp_d46_min  vfn_d46_min  vdd 0 duty_filt
cck_d46_min     ck_d46_min   0   40f
cckb_d46_min    ckb_d46_min  0   35f

* d46_max, code 31
rs_d46_max      src46      in_d46_max   50
xckin_d46_max   in_d46_max   buf_d46_max   vdd 0 ckin
xdcc_d46_max    buf_d46_max  vdd vdd vdd vdd vdd  dc_d46_max  vdd 0 dcc
xckgen_d46_max  dc_d46_max   ck_d46_max  ckb_d46_max  vdd 0 ckgen
xfilt_d46_max   ck_d46_max   ckb_d46_max  vfp_d46_max  vfn_d46_max  vdd 0 duty_filt
cck_d46_max     ck_d46_max   0   40f
cckb_d46_max    ckb_d46_max  0   35f

.tran 2p 6.6n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The seventh high pulse of ck is measured, well after the first edges.

.meas tran r_d50_zero   when v(ck_d50_zero)='vdd/2'  rise=7
.meas tran f_d50_zero   when v(ck_d50_zero)='vdd/2'  fall=7
.meas tran p_d50_zero   when v(ck_d50_zero)='vdd/2'  rise=8
.meas tran bf_d50_zero  when v(ckb_d50_zero)='vdd/2' fall=7
.meas tran br_d50_zero  when v(ckb_d50_zero)='vdd/2' rise=7
.meas tran high_d50_zero_ps    param='(f_d50_zero-r_d50_zero)*1e12'
.meas tran duty_d50_zero_pct   param='(f_d50_zero-r_d50_zero)/(p_d50_zero-r_d50_zero)*100'
.meas tran skew_r_d50_zero_ps  param='(bf_d50_zero-r_d50_zero)*1e12'
.meas tran skew_f_d50_zero_ps  param='(br_d50_zero-f_d50_zero)*1e12'

.meas tran r_d50_min   when v(ck_d50_min)='vdd/2'  rise=7
.meas tran f_d50_min   when v(ck_d50_min)='vdd/2'  fall=7
.meas tran p_d50_min   when v(ck_d50_min)='vdd/2'  rise=8
.meas tran bf_d50_min  when v(ckb_d50_min)='vdd/2' fall=7
.meas tran br_d50_min  when v(ckb_d50_min)='vdd/2' rise=7
.meas tran high_d50_min_ps    param='(f_d50_min-r_d50_min)*1e12'
.meas tran duty_d50_min_pct   param='(f_d50_min-r_d50_min)/(p_d50_min-r_d50_min)*100'
.meas tran skew_r_d50_min_ps  param='(bf_d50_min-r_d50_min)*1e12'
.meas tran skew_f_d50_min_ps  param='(br_d50_min-f_d50_min)*1e12'

.meas tran r_d50_max   when v(ck_d50_max)='vdd/2'  rise=7
.meas tran f_d50_max   when v(ck_d50_max)='vdd/2'  fall=7
.meas tran p_d50_max   when v(ck_d50_max)='vdd/2'  rise=8
.meas tran bf_d50_max  when v(ckb_d50_max)='vdd/2' fall=7
.meas tran br_d50_max  when v(ckb_d50_max)='vdd/2' rise=7
.meas tran high_d50_max_ps    param='(f_d50_max-r_d50_max)*1e12'
.meas tran duty_d50_max_pct   param='(f_d50_max-r_d50_max)/(p_d50_max-r_d50_max)*100'
.meas tran skew_r_d50_max_ps  param='(bf_d50_max-r_d50_max)*1e12'
.meas tran skew_f_d50_max_ps  param='(br_d50_max-f_d50_max)*1e12'

.meas tran r_d46_zero   when v(ck_d46_zero)='vdd/2'  rise=7
.meas tran f_d46_zero   when v(ck_d46_zero)='vdd/2'  fall=7
.meas tran p_d46_zero   when v(ck_d46_zero)='vdd/2'  rise=8
.meas tran bf_d46_zero  when v(ckb_d46_zero)='vdd/2' fall=7
.meas tran br_d46_zero  when v(ckb_d46_zero)='vdd/2' rise=7
.meas tran high_d46_zero_ps    param='(f_d46_zero-r_d46_zero)*1e12'
.meas tran duty_d46_zero_pct   param='(f_d46_zero-r_d46_zero)/(p_d46_zero-r_d46_zero)*100'
.meas tran skew_r_d46_zero_ps  param='(bf_d46_zero-r_d46_zero)*1e12'
.meas tran skew_f_d46_zero_ps  param='(br_d46_zero-f_d46_zero)*1e12'

.meas tran r_d46_fix   when v(ck_d46_fix)='vdd/2'  rise=7
.meas tran f_d46_fix   when v(ck_d46_fix)='vdd/2'  fall=7
.meas tran p_d46_fix   when v(ck_d46_fix)='vdd/2'  rise=8
.meas tran bf_d46_fix  when v(ckb_d46_fix)='vdd/2' fall=7
.meas tran br_d46_fix  when v(ckb_d46_fix)='vdd/2' rise=7
.meas tran high_d46_fix_ps    param='(f_d46_fix-r_d46_fix)*1e12'
.meas tran duty_d46_fix_pct   param='(f_d46_fix-r_d46_fix)/(p_d46_fix-r_d46_fix)*100'
.meas tran skew_r_d46_fix_ps  param='(bf_d46_fix-r_d46_fix)*1e12'
.meas tran skew_f_d46_fix_ps  param='(br_d46_fix-f_d46_fix)*1e12'

.meas tran r_d46_min   when v(ck_d46_min)='vdd/2'  rise=7
.meas tran f_d46_min   when v(ck_d46_min)='vdd/2'  fall=7
.meas tran p_d46_min   when v(ck_d46_min)='vdd/2'  rise=8
.meas tran bf_d46_min  when v(ckb_d46_min)='vdd/2' fall=7
.meas tran br_d46_min  when v(ckb_d46_min)='vdd/2' rise=7
.meas tran high_d46_min_ps    param='(f_d46_min-r_d46_min)*1e12'
.meas tran duty_d46_min_pct   param='(f_d46_min-r_d46_min)/(p_d46_min-r_d46_min)*100'
.meas tran skew_r_d46_min_ps  param='(bf_d46_min-r_d46_min)*1e12'
.meas tran skew_f_d46_min_ps  param='(br_d46_min-f_d46_min)*1e12'

.meas tran r_d46_max   when v(ck_d46_max)='vdd/2'  rise=7
.meas tran f_d46_max   when v(ck_d46_max)='vdd/2'  fall=7
.meas tran p_d46_max   when v(ck_d46_max)='vdd/2'  rise=8
.meas tran bf_d46_max  when v(ckb_d46_max)='vdd/2' fall=7
.meas tran br_d46_max  when v(ckb_d46_max)='vdd/2' rise=7
.meas tran high_d46_max_ps    param='(f_d46_max-r_d46_max)*1e12'
.meas tran duty_d46_max_pct   param='(f_d46_max-r_d46_max)/(p_d46_max-r_d46_max)*100'
.meas tran skew_r_d46_max_ps  param='(bf_d46_max-r_d46_max)*1e12'
.meas tran skew_f_d46_max_ps  param='(br_d46_max-f_d46_max)*1e12'

* Cell currents over five periods
.meas tran ckin_ua   avg par('-i(vdd_ckin)*1e6')  from=2.6n to=6.6n
.meas tran dcc_ua    avg par('-i(vdd_dcc)*1e6')   from=2.6n to=6.6n
.meas tran ckgen_ua  avg par('-i(vdd_ckgen)*1e6') from=2.6n to=6.6n

.control
set num_threads=1
.endc

.end
