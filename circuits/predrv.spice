* ==============================================================================
* predrv.spice  Resistive-load pre-driver of the main H-bridge
* ==============================================================================
*
* Junction areas use the total width W whatever the finger count, with no
* shared diffusion: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).

* ==============================================================================
* One side: P-switch drive and N-switch drive
* ==============================================================================

* The P drive falls early and rises late, so the two P gates cross low and
* both P switches conduct at the crossing. The N drive rises early and falls
* late, so the two N gates cross high. The skew is set in each branch's input
* inverter, where the load is small, and the later stages restore the edges.

.subckt predrv_side in gate_p gate_n vdd vss

* P drive
xn_inp   a_p     in       vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=1  as=1.02p   ad=1.02p   ps=6.68u    pd=6.68u    $ fast fall of a_p starts the fall of gate_p
xp_inp   a_p     in       vdd  vdd  sg13_lv_pmos  w=2.5u l=0.13u  ng=1  as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u    $ weak, delays the rise of gate_p
xn_drp   pull_p  a_p      vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=2  as=4.08p   ad=4.08p   ps=24.68u   pd=24.68u
xp_drp   pull_p  a_p      vdd  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=2  as=5.44p   ad=5.44p   ps=32.68u   pd=32.68u   $ turns the pull-down on fast for the early fall
xn_outp  gate_p  pull_p   vss  vss  sg13_lv_nmos  w=40u  l=0.13u  ng=4  as=13.6p   ad=13.6p   ps=80.68u   pd=80.68u   $ low level at most 0.12 V at every corner
xr_p     vdd     gate_p   vss       rppd          w=3.5u l=5.3u                                                      $ about 410 ohm typical, the P switch is off before half swing

* N drive
xn_inn   a_n     in       vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u    $ weak, delays the fall of gate_n until the other N gate is high
xp_inn   a_n     in       vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u    $ fast rise of a_n starts the rise of gate_n
xn_drn   pull_n  a_n      vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u
xp_drn   pull_n  a_n      vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=1  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u
xn_outn  gate_n  pull_n   vss  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=2  as=5.44p   ad=5.44p   ps=32.68u   pd=32.68u   $ low level at most 0.12 V at every corner
xr_n     vdd     gate_n   vss       rppd          w=2.5u l=6u                                                        $ about 650 ohm typical, 58 ps rise at ss, 125 C

.ends predrv_side

* ==============================================================================
* Pre-driver
* ==============================================================================

.subckt predrv dp dn gpp gpn gnp gnn vdd vss
xside_p  dp  gpp  gnp  vdd  vss  predrv_side
xside_n  dn  gpn  gnn  vdd  vss  predrv_side
.ends predrv
