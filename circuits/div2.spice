* ==============================================================================
* div2.spice  Static divide-by-two of two C2MOS latches
* ==============================================================================
*
* Junction areas: as=ad=W*0.34u and ps=pd=2*(W+0.34u), every device single finger.

.subckt div2 ck q qb vdd vss

* ------------------------------------------------------------------------------
* Local clock inverse
* ------------------------------------------------------------------------------
Xckb_n     ckb_local  ck          vss        vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ 3.6u of clock gates
Xckb_p     ckb_local  ck          vdd        vdd  sg13_lv_pmos  w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  $ twice nmos

* ------------------------------------------------------------------------------
* Master latch, open while ck is low
* ------------------------------------------------------------------------------
Xmaster_p1 master_up  slave       vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ half a period to settle
Xmaster_p2 master     ck          master_up  vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ half a period to settle
Xmaster_n2 master     ckb_local   master_dn  vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ half a period to settle
Xmaster_n1 master_dn  slave       vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ half a period to settle

Xmasterb_n master_b   master      vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ drives slave input
Xmasterb_p master_b   master      vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ twice nmos

Xmkeep_p1  mkeep_up   master_b    vdd        vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xmkeep_p2  master     ckb_local   mkeep_up   vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xmkeep_n2  master     ck          mkeep_dn   vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xmkeep_n1  mkeep_dn   master_b    vss        vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only

* ------------------------------------------------------------------------------
* Slave latch, open while ck is high
* ------------------------------------------------------------------------------
Xslave_p1  slave_up   master_b    vdd        vdd  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ sets clock-to-q
Xslave_p2  slave      ckb_local   slave_up   vdd  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ sets clock-to-q
Xslave_n2  slave      ck          slave_dn   vss  sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ sets clock-to-q
Xslave_n1  slave_dn   master_b    vss        vss  sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ sets clock-to-q

Xslaveb_n  slave_b    slave       vss        vss  sg13_lv_nmos  w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ drives qb driver
Xslaveb_p  slave_b    slave       vdd        vdd  sg13_lv_pmos  w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  $ twice nmos

Xskeep_p1  skeep_up   slave_b     vdd        vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xskeep_p2  slave      ck          skeep_up   vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xskeep_n2  slave      ckb_local   skeep_dn   vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xskeep_n1  skeep_dn   slave_b     vss        vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* q is taken straight off the slave node, one stage after the clock, because
* this delay plus the mux delay must fit inside one period of the faster clock.
Xq_n       q          slave       vss        vss  sg13_lv_nmos  w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  $ up to 150 fF on ck_par
Xq_p       q          slave       vdd        vdd  sg13_lv_pmos  w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u  $ twice nmos
Xqb_n      qb         slave_b     vss        vss  sg13_lv_nmos  w=1.50u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u  $ same as q
Xqb_p      qb         slave_b     vdd        vdd  sg13_lv_pmos  w=3.00u l=0.13u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u  $ twice nmos

.ends div2
