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

* Main switches with their wire, one gate each
.subckt switch_p gate top pad vdd
xp pad gate top vdd sg13_lv_pmos w=126u l=0.13u ng=24 as=21.42p ad=21.42p ps=134.16u pd=134.16u
cwire gate 0 12f
.ends switch_p

.subckt switch_n gate pad bot vss
xn pad gate bot vss sg13_lv_nmos w=28u l=0.13u ng=6 as=4.76p ad=4.76p ps=30.04u pd=30.04u
cwire gate 0 8f
.ends switch_n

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

xdut        dp   dn   gpp  gpn  gnp  gnn  vdd  vss  predrv
xload_pp    gpp  top  pad  vdd              switch_p
xload_pn    gpn  top  pad  vdd              switch_p
xload_np    gnp  pad  bot  vss              switch_n
xload_nn    gnn  pad  bot  vss              switch_n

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

* settled levels, taken in a long run of each polarity
let supply = sentinel
meas tran supply find v(vdd) at=2n > /dev/null
if supply = sentinel
  let failed = failed + 1
end
let low_max = 0
let high_min = 10
foreach out gpp gpn gnp gnn
  let level_a = sentinel
  let level_b = sentinel
  meas tran level_a find v($out) at=9740p > /dev/null
  meas tran level_b find v($out) at=18540p > /dev/null
  if level_a = sentinel
    let failed = failed + 1
  end
  if level_b = sentinel
    let failed = failed + 1
  end
  let low_max = max(low_max, min(level_a, level_b))
  let high_min = min(high_min, max(level_a, level_b))
end
let ivdd = sentinel
meas tran ivdd avg i(vsupply) from=7400p to=23400p > /dev/null
if ivdd = sentinel
  let failed = failed + 1
end

* 20 to 80 % edges of every output transition in the PRBS part
let lev20 = low_max + 0.2 * (high_min - low_max)
let lev80 = low_max + 0.8 * (high_min - low_max)
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
foreach out gpp gpn
  let k = 1
  while k <= 8
    let rise = sentinel
    let fall = sentinel
    meas tran rise trig v($out) val=$&lev20 rise=$&k td=7800p targ v($out) val=$&lev80 rise=$&k td=7800p > /dev/null
    meas tran fall trig v($out) val=$&lev80 fall=$&k td=7800p targ v($out) val=$&lev20 fall=$&k td=7800p > /dev/null
    if rise = sentinel
      let failed = failed + 1
    end
    if fall = sentinel
      let failed = failed + 1
    end
    let rise_p = max(rise_p, rise)
    let fall_p = max(fall_p, fall)
    let k = k + 1
  end
end
foreach out gnp gnn
  let k = 1
  while k <= 8
    let rise = sentinel
    let fall = sentinel
    meas tran rise trig v($out) val=$&lev20 rise=$&k td=7800p targ v($out) val=$&lev80 rise=$&k td=7800p > /dev/null
    meas tran fall trig v($out) val=$&lev80 fall=$&k td=7800p targ v($out) val=$&lev20 fall=$&k td=7800p > /dev/null
    if rise = sentinel
      let failed = failed + 1
    end
    if fall = sentinel
      let failed = failed + 1
    end
    let rise_n = max(rise_n, rise)
    let fall_n = max(fall_n, fall)
    let k = k + 1
  end
end

* gate crossings of each pair, P low and N high
let cross_p_max = 0
let cross_n_min = 10
let k = 1
while k <= 16
  let level = sentinel
  meas tran level find v(gpp) when v(gpp)=v(gpn) cross=$&k td=7800p > /dev/null
  if level = sentinel
    let failed = failed + 1
  end
  let cross_p_max = max(cross_p_max, level)
  let level = sentinel
  meas tran level find v(gnp) when v(gnp)=v(gnn) cross=$&k td=7800p > /dev/null
  if level = sentinel
    let failed = failed + 1
  end
  let cross_n_min = min(cross_n_min, level)
  let k = k + 1
end

* delay from dp to the P crossing and the N crossing
let half = supply / 2
let lag_sum = 0
let delay_sum = 0
let k = 1
while k <= 16
  let start = sentinel
  let cross_p = sentinel
  let cross_n = sentinel
  meas tran start when v(dp)=$&half cross=$&k td=7800p > /dev/null
  meas tran cross_p when v(gpp)=v(gpn) cross=$&k td=7800p > /dev/null
  meas tran cross_n when v(gnp)=v(gnn) cross=$&k td=7800p > /dev/null
  if start = sentinel
    let failed = failed + 1
  end
  if cross_p = sentinel
    let failed = failed + 1
  end
  if cross_n = sentinel
    let failed = failed + 1
  end
  let delay_sum = delay_sum + cross_p - start
  let lag_sum = lag_sum + cross_n - cross_p
  let k = k + 1
end

* figures
let predrv_low_max_v = low_max
let high_min_v = high_min
let rise_p_ps = rise_p * 1e12
let fall_p_ps = fall_p * 1e12
let rise_n_ps = rise_n * 1e12
let fall_n_ps = fall_n * 1e12
let cross_p_max_v = cross_p_max
let cross_n_min_v = cross_n_min
let delay_ps = delay_sum / 16 * 1e12
let n_lag_ps = lag_sum / 16 * 1e12
let i_vdd_ma = -ivdd * 1e3
if failed = 0
  echo "predrv_low_max_v = $&predrv_low_max_v"
  echo "high_min_v = $&high_min_v"
  echo "rise_p_ps = $&rise_p_ps"
  echo "fall_p_ps = $&fall_p_ps"
  echo "rise_n_ps = $&rise_n_ps"
  echo "fall_n_ps = $&fall_n_ps"
  echo "cross_p_max_v = $&cross_p_max_v"
  echo "cross_n_min_v = $&cross_n_min_v"
  echo "delay_ps = $&delay_ps"
  echo "n_lag_ps = $&n_lag_ps"
  echo "i_vdd_ma = $&i_vdd_ma"
else
  echo "predrv bench: $&failed measures failed, no figures printed"
end
.endc

.end
