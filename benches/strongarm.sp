Duty detector testbench
* ==============================================================================
* strongarm.sp  Duty filter and StrongARM comparator decisions
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and comparator clock
* ------------------------------------------------------------------------------
vdd      vdd      0   {vdd}
vdd_cmp  vdd_cmp  0   {vdd}
vclk     clk_src  0   pulse(0 {vdd} 5n 100p 100p 6.3n 12.8n)
rclk     clk_src  cmp_clk  50

* ------------------------------------------------------------------------------
* Clock pairs with a known high-time error
* ------------------------------------------------------------------------------
* Each pair has 30 ps edges, so a high time of 400 ps + e at the half level
* needs a pulse width of 370 ps + e. The complement starts as the true falls.
.param period=800p edge=30p e1=1p e10=10p
vck1     ck1_src  0   pulse(0 {vdd} 0 {edge} {edge} {370p+e1} {period})
vckb1    ckb1_src 0   pulse(0 {vdd} {400p+e1} {edge} {edge} {370p-e1} {period})
vck10    ck10_src 0   pulse(0 {vdd} 0 {edge} {edge} {370p+e10} {period})
vckb10   ckb10_src 0  pulse(0 {vdd} {400p+e10} {edge} {edge} {370p-e10} {period})
rck1     ck1_src   ck1    50
rckb1    ckb1_src  ckb1   50
rck10    ck10_src  ck10   50
rckb10   ckb10_src ckb10  50
cck1     ck1      0   35f
cckb1    ckb1     0   35f
cck10    ck10     0   35f
cckb10   ckb10    0   35f

* ------------------------------------------------------------------------------
* Filters
* ------------------------------------------------------------------------------
* The filters start from the ideal averages, so 600 ns is enough to settle the
* small shifts that the edges and the comparator kickback add.
xfilt1   ck1  ckb1  vfp1  vfn1  vdd 0 duty_filt
xfilt10  ck10 ckb10 vfp10 vfn10 vdd 0 duty_filt
.ic v(vfp1)={vdd*(400p+e1)/period} v(vfn1)={vdd*(400p-e1)/period}
.ic v(vfp10)={vdd*(400p+e10)/period} v(vfn10)={vdd*(400p-e10)/period}

* ------------------------------------------------------------------------------
* Comparators on the filters
* ------------------------------------------------------------------------------
xcmp_f1s0   vfp1  vfn1  0   cmp_clk out_f1s0   vdd_cmp 0 strongarm
xcmp_f1s1   vfp1  vfn1  vdd cmp_clk out_f1s1   vdd     0 strongarm
xcmp_f10s0  vfp10 vfn10 0   cmp_clk out_f10s0  vdd     0 strongarm
xcmp_f10s1  vfp10 vfn10 vdd cmp_clk out_f10s1  vdd     0 strongarm

* ------------------------------------------------------------------------------
* Comparators on +-2 mV steps, both orders
* ------------------------------------------------------------------------------
* Order a: +2 mV until 300 ns, then -2 mV. Order b: the reverse. The 20 kOhm
* and 2.4 pF stand in for the filter impedance seen by the kickback.
vpa      dpa   0  pwl(0 {vdd/2+1m} 300n {vdd/2+1m} 300.1n {vdd/2-1m})
vna      dna   0  pwl(0 {vdd/2-1m} 300n {vdd/2-1m} 300.1n {vdd/2+1m})
rpa      dpa   ina_p  20k
rna      dna   ina_n  20k
cpa      ina_p 0      2.4p
cna      ina_n 0      2.4p
xcmp_as0 ina_p ina_n 0   cmp_clk out_as0 vdd 0 strongarm
xcmp_as1 ina_p ina_n vdd cmp_clk out_as1 vdd 0 strongarm
xcmp_bs0 ina_n ina_p 0   cmp_clk out_bs0 vdd 0 strongarm
xcmp_bs1 ina_n ina_p vdd cmp_clk out_bs1 vdd 0 strongarm

* ------------------------------------------------------------------------------
* Comparators on a slow ramp of the difference from -1 mV to +1 mV
* ------------------------------------------------------------------------------
* The ramp moves 51.2 uV per decision. Straight and swapped flips give the
* offset and the residual that their mean leaves.
vpr      rp    0  pwl(0 {vdd/2-0.5m} 5n {vdd/2-0.5m} 505n {vdd/2+0.5m})
vnr      rn    0  pwl(0 {vdd/2+0.5m} 5n {vdd/2+0.5m} 505n {vdd/2-0.5m})
xcmp_rs0 rp rn 0   cmp_clk out_rs0 vdd 0 strongarm
xcmp_rs1 rp rn vdd cmp_clk out_rs1 vdd 0 strongarm
cout     out_rs0 0 5f

.tran 50p 600n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Decisions are read 1 ns before a rising cmp_clk edge.
.meas tran vdiff_1ps_mv   avg par('(v(vfp1)-v(vfn1))*1000')   from=500n to=590n
.meas tran vdiff_10ps_mv  avg par('(v(vfp10)-v(vfn10))*1000') from=500n to=590n
.meas tran ripple_1ps_mv  pp  par('(v(vfp1)-v(vfn1))*1000')   from=500n to=590n
.meas tran supply_v       find v(vdd)       at=1n
.meas tran lvl_f1s0       find v(out_f1s0)  at=592.8n
.meas tran lvl_f1s1       find v(out_f1s1)  at=592.8n
.meas tran lvl_f10s0      find v(out_f10s0) at=592.8n
.meas tran lvl_f10s1      find v(out_f10s1) at=592.8n
.meas tran lvl_plus_s0_a  find v(out_as0)   at=298.4n
.meas tran lvl_minus_s0_a find v(out_as0)   at=592.8n
.meas tran lvl_plus_s1_a  find v(out_as1)   at=298.4n
.meas tran lvl_minus_s1_a find v(out_as1)   at=592.8n
.meas tran lvl_minus_s0_b find v(out_bs0)   at=298.4n
.meas tran lvl_plus_s0_b  find v(out_bs0)   at=592.8n
.meas tran lvl_minus_s1_b find v(out_bs1)   at=298.4n
.meas tran lvl_plus_s1_b  find v(out_bs1)   at=592.8n
.meas tran flip_s0        when v(out_rs0)='vdd/2' rise=1 td=20n
.meas tran flip_s1        when v(out_rs1)='vdd/2' fall=1 td=20n
.meas tran cmp_current_ua avg par('-i(vdd_cmp)*1e6') from=5n to=593.8n

.meas tran mv_per_ps      param='(vdiff_10ps_mv-vdiff_1ps_mv)/9'
.meas tran ripple_ps      param='ripple_1ps_mv/mv_per_ps'
.meas tran flip_s0_uv     param='(-1m+(flip_s0-5n)*2m/500n)*1e6'
.meas tran flip_s1_uv     param='(-1m+(flip_s1-5n)*2m/500n)*1e6'
.meas tran offset_uv      param='(flip_s0_uv-flip_s1_uv)/2'
.meas tran swap_mean_uv   param='(flip_s0_uv+flip_s1_uv)/2'

* decisions, 1 when cmp_out is high
.meas tran decision_f1s0       param='lvl_f1s0>supply_v/2'
.meas tran decision_f1s1       param='lvl_f1s1>supply_v/2'
.meas tran decision_f10s0      param='lvl_f10s0>supply_v/2'
.meas tran decision_f10s1      param='lvl_f10s1>supply_v/2'
.meas tran decision_plus_s0_a  param='lvl_plus_s0_a>supply_v/2'
.meas tran decision_minus_s0_a param='lvl_minus_s0_a>supply_v/2'
.meas tran decision_plus_s1_a  param='lvl_plus_s1_a>supply_v/2'
.meas tran decision_minus_s1_a param='lvl_minus_s1_a>supply_v/2'
.meas tran decision_minus_s0_b param='lvl_minus_s0_b>supply_v/2'
.meas tran decision_plus_s0_b  param='lvl_plus_s0_b>supply_v/2'
.meas tran decision_minus_s1_b param='lvl_minus_s1_b>supply_v/2'
.meas tran decision_plus_s1_b  param='lvl_plus_s1_b>supply_v/2'

.control
set num_threads=1
.endc

.end
