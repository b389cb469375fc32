* ==============================================================================
* ckgen.spice  True and complement clock with low skew
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

.subckt ckgen ck_dc ck ckb vdd vss

* true path
Xt1_n       t1     ck_dc  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xt1_p       t1     ck_dc  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xt2_n       t2     t1     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xt2_p       t2     t1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* complement path
* The always-on transmission gate stands in for one inverter delay.
Xtg_n       c1     vdd    ck_dc  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtg_p       c1     vss    ck_dc  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc2_n       c2     c1     vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc2_p       c2     c1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* crossing alignment
Xxa_n       c2     t2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, pulls the crossings together
Xxa_p       c2     t2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xxb_n       t2     c2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xxb_p       t2     c2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output drivers
Xdc_n       t3     t2     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xdc_p       t3     t2     vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xdt_n       c3     c2     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xdt_p       c3     c2     vdd    vdd  sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xoc_n       ck     t3     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 35 to 40 fF load per output
Xoc_p       ck     t3     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xot_n       ckb    c3     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xot_p       ckb    c3     vdd    vdd  sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xox_n       ckb    ck     vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half the drivers, holds the high-time sum to the period
Xox_p       ckb    ck     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xoy_n       ck     ckb    vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoy_p       ck     ckb    vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ckgen
