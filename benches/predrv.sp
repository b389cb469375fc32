Aalspur pre-driver block bench
* ==============================================================================
* predrv.sp  Block bench of the resistive-load pre-driver
* ==============================================================================

* ==============================================================================
* Supplies and switch bias at the slow-corner tail levels
* ==============================================================================

vsupply     vdd     0   {vdd}
vss         vss     0   0
vdrive      vdrive  0   {vdd}
vtail_top   top     0   0.99
vpad        pad     0   0.6
vtail_bot   bot     0   0.15

* ==============================================================================
* Bench cells
* ==============================================================================

* Source driver inverter
.subckt driver_inverter out in vdd vss wn=1u wp=2u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends driver_inverter

* Main switch pair on one gate
.subckt switch_load gate top pad bot vdd vss
xp pad gate top vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=40.8p ad=40.8p ps=240.68u pd=240.68u
xn pad gate bot vss sg13_lv_nmos w=28u  l=0.13u ng=6  as=9.52p ad=9.52p ps=56.68u  pd=56.68u
cwire gate vss 15f
.ends switch_load

* ==============================================================================
* Data at 2.5 Gb/s, 1010 then PRBS7
* ==============================================================================

vdata_p  src_p  0  pwl(
+ 0p 0  2582.5p 0  2617.5p {vdd}  2982.5p {vdd}
+ 3017.5p 0  3382.5p 0  3417.5p {vdd}  3782.5p {vdd}
+ 3817.5p 0  4182.5p 0  4217.5p {vdd}  4582.5p {vdd}
+ 4617.5p 0  4982.5p 0  5017.5p {vdd}  5382.5p {vdd}
+ 5417.5p 0  5782.5p 0  5817.5p {vdd}  6182.5p {vdd}
+ 6217.5p 0  6582.5p 0  6617.5p {vdd}  6982.5p {vdd}
+ 7017.5p 0  9782.5p 0  9817.5p {vdd}  10182.5p {vdd}
+ 10217.5p 0  12182.5p 0  12217.5p {vdd}  12982.5p {vdd}
+ 13017.5p 0  14582.5p 0  14617.5p {vdd}  14982.5p {vdd}
+ 15017.5p 0  15382.5p 0  15417.5p {vdd}  15782.5p {vdd}
+ 15817.5p 0  16982.5p 0  17017.5p {vdd}  18582.5p {vdd}
+ 18617.5p 0  19382.5p 0  19417.5p {vdd}  19782.5p {vdd}
+ 19817.5p 0  20982.5p 0  21017.5p {vdd}  21382.5p {vdd}
+ 21417.5p 0  21782.5p 0  21817.5p {vdd}  22582.5p {vdd}
+ 22617.5p 0)
vdata_n  src_n  0  pwl(
+ 0p {vdd}  2582.5p {vdd}  2617.5p 0  2982.5p 0
+ 3017.5p {vdd}  3382.5p {vdd}  3417.5p 0  3782.5p 0
+ 3817.5p {vdd}  4182.5p {vdd}  4217.5p 0  4582.5p 0
+ 4617.5p {vdd}  4982.5p {vdd}  5017.5p 0  5382.5p 0
+ 5417.5p {vdd}  5782.5p {vdd}  5817.5p 0  6182.5p 0
+ 6217.5p {vdd}  6582.5p {vdd}  6617.5p 0  6982.5p 0
+ 7017.5p {vdd}  9782.5p {vdd}  9817.5p 0  10182.5p 0
+ 10217.5p {vdd}  12182.5p {vdd}  12217.5p 0  12982.5p 0
+ 13017.5p {vdd}  14582.5p {vdd}  14617.5p 0  14982.5p 0
+ 15017.5p {vdd}  15382.5p {vdd}  15417.5p 0  15782.5p 0
+ 15817.5p {vdd}  16982.5p {vdd}  17017.5p 0  18582.5p 0
+ 18617.5p {vdd}  19382.5p {vdd}  19417.5p 0  19782.5p 0
+ 19817.5p {vdd}  20982.5p {vdd}  21017.5p 0  21382.5p 0
+ 21417.5p {vdd}  21782.5p {vdd}  21817.5p 0  22582.5p 0
+ 22617.5p {vdd})

rsource_p   src_p   in_p    50
rsource_n   src_n   in_n    50
xbuf1_p     buf_p   in_p    vdrive  0   driver_inverter wn=1u wp=2u
xbuf1_n     buf_n   in_n    vdrive  0   driver_inverter wn=1u wp=2u
xbuf2_p     dp      buf_p   vdrive  0   driver_inverter wn=2u wp=4u
xbuf2_n     dn      buf_n   vdrive  0   driver_inverter wn=2u wp=4u
cwire_p     dp      0       5f
cwire_n     dn      0       5f

* ==============================================================================
* Device under test and load
* ==============================================================================

xdut        dp  dn  gp  gn  vdd  vss   predrv
xload_p     gp  top pad bot vdd  vss   switch_load
xload_n     gn  top pad bot vdd  vss   switch_load

* ==============================================================================
* Analysis and figures
* ==============================================================================

.control
set num_threads=1
tran 1p 23400p

* Every measure goes to /dev/null so that only the figures print, and starts
* from a sentinel because a failed measure keeps its old value.
let sentinel = -999
let failed = 0

* settled levels
let supply = sentinel
let gp_high = sentinel
let gp_low = sentinel
let gn_high = sentinel
let gn_low = sentinel
let ivdd = sentinel
meas tran supply find v(vdd) at=2n > /dev/null
meas tran gp_high find v(gp) at=9740p > /dev/null
meas tran gn_low find v(gn) at=9740p > /dev/null
meas tran gp_low find v(gp) at=18540p > /dev/null
meas tran gn_high find v(gn) at=18540p > /dev/null
meas tran ivdd avg i(vsupply) from=7400p to=23400p > /dev/null
if supply = sentinel
  let failed = failed + 1
end
if gp_high = sentinel
  let failed = failed + 1
end
if gp_low = sentinel
  let failed = failed + 1
end
if gn_high = sentinel
  let failed = failed + 1
end
if gn_low = sentinel
  let failed = failed + 1
end
if ivdd = sentinel
  let failed = failed + 1
end

* thresholds
let half = supply / 2
let gp20 = gp_low + 0.2 * (gp_high - gp_low)
let gp50 = gp_low + 0.5 * (gp_high - gp_low)
let gp80 = gp_low + 0.8 * (gp_high - gp_low)
let gn20 = gn_low + 0.2 * (gn_high - gn_low)
let gn80 = gn_low + 0.8 * (gn_high - gn_low)

* edges of every output transition in the PRBS part
let rise_max = 0
let fall_max = 0
let k = 1
while k <= 8
  let edge = sentinel
  meas tran edge trig v(gp) val=$&gp20 rise=$&k td=7800p targ v(gp) val=$&gp80 rise=$&k td=7800p > /dev/null
  if edge = sentinel
    let failed = failed + 1
  end
  let rise_max = max(rise_max, edge)
  let edge = sentinel
  meas tran edge trig v(gn) val=$&gn20 rise=$&k td=7800p targ v(gn) val=$&gn80 rise=$&k td=7800p > /dev/null
  if edge = sentinel
    let failed = failed + 1
  end
  let rise_max = max(rise_max, edge)
  let k = k + 1
end
let k = 1
while k <= 8
  let edge = sentinel
  meas tran edge trig v(gp) val=$&gp80 fall=$&k td=7800p targ v(gp) val=$&gp20 fall=$&k td=7800p > /dev/null
  if edge = sentinel
    let failed = failed + 1
  end
  let fall_max = max(fall_max, edge)
  let edge = sentinel
  meas tran edge trig v(gn) val=$&gn80 fall=$&k td=7800p targ v(gn) val=$&gn20 fall=$&k td=7800p > /dev/null
  if edge = sentinel
    let failed = failed + 1
  end
  let fall_max = max(fall_max, edge)
  let k = k + 1
end

* delay from dp to gp
let delay_sum_rise = 0
let delay_sum_fall = 0
let k = 1
while k <= 8
  let delay = sentinel
  meas tran delay trig v(dp) val=$&half fall=$&k td=7800p targ v(gp) val=$&gp50 rise=$&k td=7800p > /dev/null
  if delay = sentinel
    let failed = failed + 1
  end
  let delay_sum_rise = delay_sum_rise + delay
  let k = k + 1
end
let k = 1
while k <= 8
  let delay = sentinel
  meas tran delay trig v(dp) val=$&half rise=$&k td=7800p targ v(gp) val=$&gp50 fall=$&k td=7800p > /dev/null
  if delay = sentinel
    let failed = failed + 1
  end
  let delay_sum_fall = delay_sum_fall + delay
  let k = k + 1
end

* figures
let gp_high_v = gp_high
let gp_low_v = gp_low
let gn_high_v = gn_high
let gn_low_v = gn_low
let predrv_low_max_v = max(gp_low, gn_low)
let rise_ps = rise_max * 1e12
let fall_ps = fall_max * 1e12
let delay_rise = delay_sum_rise / 8 * 1e12
let delay_fall = delay_sum_fall / 8 * 1e12
let delay_ps = (delay_rise + delay_fall) / 2
let i_vdd_ma = -ivdd * 1e3
if failed = 0
  echo "gp_high_v = $&gp_high_v"
  echo "gp_low_v = $&gp_low_v"
  echo "gn_high_v = $&gn_high_v"
  echo "gn_low_v = $&gn_low_v"
  echo "predrv_low_max_v = $&predrv_low_max_v"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "delay_ps = $&delay_ps"
  echo "i_vdd_ma = $&i_vdd_ma"
  echo "delay of the rising output $&delay_rise ps, of the falling output $&delay_fall ps"
else
  echo "predrv bench: $&failed measures failed, no figures printed"
end
.endc

.end
