* ==============================================================================
* ckin.spice  CMOS receiver of the bench clock
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

.subckt ckin ck_in ck_buf vdd vss

* input inverter
Xin_n       ck_inb ck_in  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, keeps the 50 ohm source edge
Xin_p       ck_inb ck_in  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverter
Xout_n      ck_buf ck_inb vss    vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ drives the dcc clock switches
Xout_p      ck_buf ck_inb vdd    vdd  sg13_lv_pmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends ckin
