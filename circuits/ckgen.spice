* ==============================================================================
* ckgen.spice  True and complement clock with low skew
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

* Every width here was set together with the others to hold the ck and ckb
* high times to the period over the corners at -40 and 125 C. A 1 % change in
* one P width of the output stage moves that sum by 0.2 to 0.7 ps, so a resized
* device needs the sum checked again at every corner and temperature.

.subckt ckgen ck_dc ck ckb vdd vss

* true path
Xt1_n       t1     ck_dc  vss    vss  sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u  $ lighter than the transmission gate, balances the sum
Xt1_p       t1     ck_dc  vdd    vdd  sg13_lv_pmos w=1.7u l=0.13u ng=1 m=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
Xt2_n       t2     t1     vss    vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
Xt2_p       t2     t1     vdd    vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* complement path
* The always-on transmission gate stands in for one inverter delay.
Xtg_n       c1     vdd    ck_dc  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtg_p       c1     vss    ck_dc  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xc2_n       c2     c1     vss    vss  sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ as t2
Xc2_p       c2     c1     vdd    vdd  sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* crossing alignment
Xxa_n       c2     t2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, pulls the crossings together
Xxa_p       c2     t2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xxb_n       t2     c2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xxb_p       t2     c2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output drivers
Xdc_n       t3     t2     vss    vss  sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  $ fan-out 3.3, keeps the driver input edges short at ss -40 C
Xdc_p       t3     t2     vdd    vdd  sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xdt_n       c3     c2     vss    vss  sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xdt_p       c3     c2     vdd    vdd  sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
Xoc_n       ck     t3     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 35 to 40 fF load per output, strong against the cross pair
Xoc_p       ck     t3     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Xot_n       ckb    c3     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
Xot_p       ckb    c3     vdd    vdd  sg13_lv_pmos w=11.75u l=0.13u ng=1 m=1 as=3.995p ad=3.995p ps=24.18u pd=24.18u  $ 2 % under Xoc_p, centres the sum over the corners
Xox_n       ckb    ck     vss    vss  sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u  $ about half the drivers, holds the high-time sum to the period
Xox_p       ckb    ck     vdd    vdd  sg13_lv_pmos w=5.2u l=0.13u ng=1 m=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u  $ under twice the nmos, evens the sum between -40 and 125 C
Xoy_n       ck     ckb    vss    vss  sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
Xoy_p       ck     ckb    vdd    vdd  sg13_lv_pmos w=5.2u l=0.13u ng=1 m=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u
.ends ckgen
