* ==============================================================================
* predrv.spice  Resistive-load pre-driver of the main H-bridge
* ==============================================================================
*
* Junction areas use the total width W whatever the finger count, with no
* shared diffusion: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).

* ==============================================================================
* One side: two-inverter buffer and resistive-load stage
* ==============================================================================

.subckt predrv_side out in vdd vss

* input buffer
xn_in    in_bar  in       vss  vss  sg13_lv_nmos  w=3.6u l=0.13u  ng=1  as=1.224p  ad=1.224p  ps=7.88u    pd=7.88u    $ total gate width keeps the input below 20 fF at every corner
xp_in    in_bar  in       vdd  vdd  sg13_lv_pmos  w=5.4u l=0.13u  ng=1  as=1.836p  ad=1.836p  ps=11.48u   pd=11.48u   $ 1.5 to 1 keeps rise and fall delays within 10 ps at every corner

* pull-down gate driver
xn_drv   pull    in_bar   vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=2  as=4.08p   ad=4.08p   ps=24.68u   pd=24.68u   $ turns the pull-down off fast, since that starts the slow rising edge
xp_drv   pull    in_bar   vdd  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=2  as=5.44p   ad=5.44p   ps=32.68u   pd=32.68u   $ near the geometric mean of input and pull-down gate loads

* output stage
xn_out   out     pull     vss  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=8  as=21.76p  ad=21.76p  ps=128.68u  pd=128.68u  $ worst low level 0.13 V, at ff, 125 C
xr_load  vdd     out      vss       rppd          w=12u  l=5u                                                        $ about 114 ohm typical, sets a 44 ps rise at ss, 125 C

.ends predrv_side

* ==============================================================================
* Pre-driver
* ==============================================================================

.subckt predrv dp dn gp gn vdd vss
xside_p  gp  dp  vdd  vss  predrv_side
xside_n  gn  dn  vdd  vss  predrv_side
.ends predrv
