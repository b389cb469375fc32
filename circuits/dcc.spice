* ==============================================================================
* dcc.spice  Duty-cycle corrector with 5-bit non-uniform code
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

* Two equal stages skew the clock. Each charges its node through an rppd
* resistor and discharges it through a strong switch, so only the rising ramp
* is slow, and every step is that resistance times a switched capacitance.
* Caps on xr delay the falling edge of ck_dc and caps on xs its rising edge.
* Both ramps cross the same kind of inverter, so a threshold shift over the
* corners moves both edges alike and leaves the zero-skew code in place.

* The code has three bands, each leg on one decoded switch. The fine legs on
* xr follow the code in binary. The high coarse legs on xr join only at codes
* 24 to 31, and the low coarse legs on xs, with one fixed leg, only at codes 0
* to 7 (counting down), so steps are fine from code 8 to 24 and coarse beyond.
* A coarse leg joins only in the direction of its own step, so the band edges
* stay monotonic whatever the matching, and the fine legs are unit copies.

.subckt dcc ck_buf dcc4 dcc3 dcc2 dcc1 dcc0 ck_dc vdd vss

* segment decode
Xna_n1      nand43 dcc4   na1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static decode, minimum gates
Xna_n2      na1    dcc3   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xna_p1      nand43 dcc4   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xna_p2      nand43 dcc3   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtop_n      top    nand43 vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ high at codes 24 to 31
Xtop_p      top    nand43 vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xno_p1      nor43  dcc4   no1    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xno_p2      no1    dcc3   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xno_n1      nor43  dcc4   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xno_n2      nor43  dcc3   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xabove_n    above  nor43  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ low at codes 0 to 7
Xabove_p    above  nor43  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* leg decode
Xhd0_n1     hb0    dcc0   hs0    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gate of high leg 0, inverted
Xhd0_n2     hs0    top    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd0_p1     hb0    dcc0   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd0_p2     hb0    top    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg0_n      hg0    hb0    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg0_p      hg0    hb0    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhd1_n1     hb1    dcc1   hs1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd1_n2     hs1    top    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd1_p1     hb1    dcc1   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd1_p2     hb1    top    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg1_n      hg1    hb1    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg1_p      hg1    hb1    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xhd2_n1     hb2    dcc2   hs2    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd2_n2     hs2    top    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd2_p1     hb2    dcc2   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhd2_p2     hb2    top    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg2_n      hg2    hb2    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhg2_p      hg2    hb2    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld0_p1     lb0    dcc0   ls0    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate of low leg 0, inverted
Xld0_p2     ls0    above  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld0_n1     lb0    dcc0   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xld0_n2     lb0    above  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xld1_p1     lb1    dcc1   ls1    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld1_p2     ls1    above  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld1_n1     lb1    dcc1   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xld1_n2     lb1    above  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xld2_p1     lb2    dcc2   ls2    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld2_p2     ls2    above  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xld2_n1     lb2    dcc2   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xld2_n2     lb2    above  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first rise-starved stage
Xr_res      vdd    up_r   vss         rppd w=1u l=3u  $ about 1 kOhm, sets the rise of xr
Xr_pck      xr     ck_buf up_r   vdd  sg13_lv_pmos w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ small against the resistor at every corner
Xr_nck      xr     ck_buf vss    vss  sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ empties every leg within the shortest input phase

* fine legs on xr, binary in the code
Xf0_sw      xr     dcc0   cf0    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ one unit switch per unit cap
Xf1_sw      xr     dcc1   cf1    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf2_sw      xr     dcc2   cf2    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf3_sw      xr     dcc3   cf3    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf4_sw      xr     dcc4   cf4    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xf0_cap     vdd    cf0    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u ng=1 m=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u  $ unit fine step
Xf1_cap     vdd    cf1    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u ng=1 m=2 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Xf2_cap     vdd    cf2    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u ng=1 m=4 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Xf3_cap     vdd    cf3    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u ng=1 m=8 as=0.085p ad=0.085p ps=1.18u pd=1.18u
Xf4_cap     vdd    cf4    vdd    vdd  sg13_lv_pmos w=0.25u l=0.13u ng=1 m=16 as=0.085p ad=0.085p ps=1.18u pd=1.18u

* high coarse legs on xr, codes 24 to 31
Xh0_sw      xr     hg0    ch0    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one switch per two unit caps, small against the resistor
Xh1_sw      xr     hg1    ch1    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh2_sw      xr     hg2    ch2    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xh0_cap     vdd    ch0    vdd    vdd  sg13_lv_pmos w=0.5u l=0.2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ two unit caps a coarse unit
Xh1_cap     vdd    ch1    vdd    vdd  sg13_lv_pmos w=0.5u l=0.2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xh2_cap     vdd    ch2    vdd    vdd  sg13_lv_pmos w=0.5u l=0.2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers to the second stage
Xm1_n       a2     xr     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same as the output buffer, which xs drives
Xm1_p       a2     xr     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xm2_n       a3     a2     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the second stage's 20u of switch gate
Xm2_p       a3     a2     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second rise-starved stage, a copy of the first
Xs_res      vdd    up_s   vss         rppd w=1u l=3u  $ same as the first stage, so both ramps track
Xs_pck      xs     a3     up_s   vdd  sg13_lv_pmos w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ as in the first stage
Xs_nck      xs     a3     vss    vss  sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as in the first stage
Xs_trim     vdd    xs     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=6 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ puts a 46 % clock mid-way in the fine band, off the code 15 to 16 carry at ss

* low coarse legs on xs, codes 0 to 7
Xlc_sw      xs     nor43  clc    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ on below code 8
Xl0_sw      xs     lb0    cl0    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about one switch per two unit caps, small against the resistor
Xl1_sw      xs     lb1    cl1    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xl2_sw      xs     lb2    cl2    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=11 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlc_cap     vdd    clc    vdd    vdd  sg13_lv_pmos w=0.36u l=0.2u ng=1 m=5 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u  $ first low step
Xl0_cap     vdd    cl0    vdd    vdd  sg13_lv_pmos w=0.36u l=0.2u ng=1 m=5 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
Xl1_cap     vdd    cl1    vdd    vdd  sg13_lv_pmos w=0.36u l=0.2u ng=1 m=10 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
Xl2_cap     vdd    cl2    vdd    vdd  sg13_lv_pmos w=0.36u l=0.2u ng=1 m=22 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u  $ two units over binary, holds the reach down at ff 125 C

* output buffer
Xo1_n       a5     xs     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xo1_p       a5     xs     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xo2_n       ck_dc  a5     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives ckgen and 10 fF of wire
Xo2_p       ck_dc  a5     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dcc
