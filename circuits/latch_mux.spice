* ==============================================================================
* latch_mux.spice  Half-rate 2:1 latch-mux serialiser stage
* ==============================================================================
*
* Junction areas: as=ad=W*0.34u and ps=pd=2*(W+0.34u), every device single finger.

.subckt latch_mux a b ck ckb y vdd vss

* ------------------------------------------------------------------------------
* Latch A, open while ck is low
* ------------------------------------------------------------------------------
Xa_p1      a_up       a           vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ twice nmos, equal edges
Xa_p2      a_n        ck          a_up       vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ as data device
Xa_n2      a_n        ckb         a_dn       vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ small input load
Xa_n1      a_dn       a           vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ small input load

Xah_n      a_hold     a_n         vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ drives mux and keeper
Xah_p      a_hold     a_n         vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ twice nmos

Xak_p1     ak_up      a_hold      vdd        vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xak_p2     a_n        ckb         ak_up      vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xak_n2     a_n        ck          ak_dn      vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xak_n1     ak_dn      a_hold      vss        vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only

* ------------------------------------------------------------------------------
* Latch B1, open while ck is low
* ------------------------------------------------------------------------------
Xb_p1      b_up       b           vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ same as latch A
Xb_p2      b_n        ck          b_up       vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ same as latch A
Xb_n2      b_n        ckb         b_dn       vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ same as latch A
Xb_n1      b_dn       b           vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ same as latch A

Xbh_n      b_hold     b_n         vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ drives latch B2 only
Xbh_p      b_hold     b_n         vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ twice nmos

Xbk_p1     bk_up      b_hold      vdd        vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xbk_p2     b_n        ckb         bk_up      vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xbk_n2     b_n        ck          bk_dn      vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xbk_n1     bk_dn      b_hold      vss        vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only

* ------------------------------------------------------------------------------
* Latch B2, open while ck is high
* ------------------------------------------------------------------------------
Xc_p1      c_up       b_hold      vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ same as latch A
Xc_p2      c_n        ckb         c_up       vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ same as latch A
Xc_n2      c_n        ck          c_dn       vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ same as latch A
Xc_n1      c_dn       b_hold      vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ same as latch A

Xch_n      b_late     c_n         vss        vss  sg13_lv_nmos  w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u  $ drives mux and keeper
Xch_p      b_late     c_n         vdd        vdd  sg13_lv_pmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ twice nmos

Xck_p1     ck_up      b_late      vdd        vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xck_p2     c_n        ck          ck_up      vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xck_n2     c_n        ckb         ck_dn      vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only
Xck_n1     ck_dn      b_late      vss        vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, hold only

* ------------------------------------------------------------------------------
* Mux, A while ck is high and B while ck is low
* ------------------------------------------------------------------------------

* The data device of each branch is twice its select device, so the branch
* switches much like one clocked device and y_n falls through one NMOS and rises
* through one PMOS, as y does in the driver. The driver ratio then holds the
* rising and falling delays within 2 ps of each other at the three corners.
Xma_p1     ma_up      a_hold      vdd        vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ twice the select, see note
Xma_p2     y_n        ckb         ma_up      vdd  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ sets the ckb load
Xma_n2     y_n        ck          ma_dn      vss  sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ sets the ck load
Xma_n1     ma_dn      a_hold      vss        vss  sg13_lv_nmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ twice the select, see note

Xmb_p1     mb_up      b_late      vdd        vdd  sg13_lv_pmos  w=4.00u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ matches A branch
Xmb_p2     y_n        ck          mb_up      vdd  sg13_lv_pmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ matches A branch
Xmb_n2     y_n        ckb         mb_dn      vss  sg13_lv_nmos  w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ matches A branch
Xmb_n1     mb_dn      b_late      vss        vss  sg13_lv_nmos  w=2.00u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ matches A branch

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
Xy_n       y          y_n         vss        vss  sg13_lv_nmos  w=2.40u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ about 45 fF of delay lines and wire
Xy_p       y          y_n         vdd        vdd  sg13_lv_pmos  w=4.30u l=0.13u ng=1 as=1.462p ad=1.462p ps=9.28u pd=9.28u  $ equal rise and fall at y, see note

.ends latch_mux
