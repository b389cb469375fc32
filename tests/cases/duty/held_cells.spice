* ==============================================================================
* held_cells.spice  Small cells for the held-tree deck tests
* ==============================================================================

.subckt latch_mux a b ck ckb y vdd vss
xa y a vss vss sg13_lv_nmos w=1u l=0.13u
xb y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends latch_mux

.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inv

.subckt div2 ck q qb vdd vss
xi1 ck q vdd vss inv
xn q qb vss vss sg13_lv_nmos w=1u l=0.13u
.ends div2

.subckt ckin ck_in ck_buf vdd vss
xi ck_in ck_buf vdd vss inv
.ends ckin
