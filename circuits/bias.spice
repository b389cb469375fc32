* ==============================================================================
* bias.spice  Reference currents, VDD/2 reference and power-down
* ==============================================================================

* Every transistor is built from single-finger units repeated with m. Junction
* figures are per unit: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u).

.subckt bias pd ibn_tx ibp_tx ibn_cm ibn_r ibn_e ibn_l vref vdd vss

* ------------------------------------------------------------------------------
* Power-down control
* ------------------------------------------------------------------------------

Xpd_inv_p     pdb       pd        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
Xpd_inv_n     pdb       pd        vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xpd_vbp       vbp       pdb       vdd       vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; holds every PMOS mirror off
Xpd_vbn       vbn       pd        vss       vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; holds the NMOS mirror off

* ------------------------------------------------------------------------------
* Bandgap core
* ------------------------------------------------------------------------------

* The amplifier forces VEB across the ctat resistors and dVEB across the ptat
* resistor, so the 4 uA unit is a flat bandgap voltage over rppd.

* core sources
Xcore_src_a   core_a    vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; unit, about 0.3 V Vsd left at slow, -40 C
Xcore_src_b   core_b    vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* branch a
Xcore_pnp_a   vss       vss       core_a         pnpMPA
Xcore_ctat_a  core_a    vss       vss            rppd w=0.5u l=656u                                                 ; VEB/R, 341 kohm

* branch b
Xcore_ptat    core_b    core_pnp  vss            rppd w=0.5u l=65.7u                                                ; dVEB/R for zero TC, 34 kohm
Xcore_pnp_b   vss       vss       core_pnp       pnpMPA m=8                                                         ; 8:1 area
Xcore_ctat_b  core_b    vss       vss            rppd w=0.5u l=656u

* error amplifier
Xamp_in_b     amp_mirror core_b   amp_tail  vss  sg13_lv_nmos w=8u   l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
Xamp_in_a     vbp       core_a    amp_tail  vss  sg13_lv_nmos w=8u   l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
Xamp_load_b   amp_mirror amp_mirror vdd     vdd  sg13_lv_pmos w=2.5u l=1u    as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u  ; unit density, so no systematic offset
Xamp_load_a   vbp       amp_mirror vdd      vdd  sg13_lv_pmos w=2.5u l=1u    as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
Xamp_tail     amp_tail  amp_bias  vss       vss  sg13_lv_nmos w=2u   l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* The amplifier tail runs from its own current, not from the core. A tail
* copied from the core latched the loop in a high-current state.
Xamp_bias_src amp_bias  pd        vdd       vdd  sg13_lv_pmos w=0.3u l=5u    as=0.102p ad=0.102p ps=1.28u  pd=1.28u  ; about 1 to 3 uA
Xamp_bias     amp_bias  amp_bias  vss       vss  sg13_lv_nmos w=2u   l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* A one-unit copy into Xstart_res crosses the NOR threshold at about 60 % of
* the nominal unit, so every state short of that keeps the kick on, including
* a core stuck near 0.6 uA with the amplifier's inputs below threshold.
Xstart_copy   det       vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; one unit, like the core
Xstart_res    det       vss       vss            rppd w=0.5u l=481u                                                 ; 250 kohm, det near 1 V at one unit

* start = NOR(det, pd)
Xstart_nor_pa start_mid pd        vdd       vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; trip near 0.6 V on det
Xstart_nor_pb start     det       start_mid vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
Xstart_nor_na start     det       vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
Xstart_nor_nb start     pd        vss       vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; holds the kick off in power-down
Xstart_kick   vbp       start     vss       vss  sg13_lv_nmos w=0.5u l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; limits the inrush on vbp

* ------------------------------------------------------------------------------
* Reference voltage
* ------------------------------------------------------------------------------

* R3 sets vref_core near the ibn port voltage, so this branch matches the
* output mirrors in Vsd.
Xref_src      vref_core vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
Xref_res      vref_core vss       vss            rppd w=0.5u l=219u                                                 ; 112 kohm, 0.45 V at one unit

* ------------------------------------------------------------------------------
* NMOS mirror reference
* ------------------------------------------------------------------------------

Xnref_src     vbn       vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
Xnref_cas     vbn       vcn       nref_mid  vss  sg13_lv_nmos w=2u   l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xnref         nref_mid  vbn       vss       vss  sg13_lv_nmos w=2u   l=2u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* cascode gate
Xcas_bias_src vcn       pd        vdd       vdd  sg13_lv_pmos w=0.3u l=5u    as=0.102p ad=0.102p ps=1.28u  pd=1.28u
Xcas_bias     vcn       vcn       vss       vss  sg13_lv_nmos w=0.5u l=4u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; about 0.15 V on the mirror drains

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------

Xout_tx_n     ibn_tx    vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    m=25 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 100 uA
Xout_cm       ibn_cm    vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    m=5  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 20 uA
Xout_r        ibn_r     vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    m=5  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 20 uA
Xout_e        ibn_e     vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    m=5  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 20 uA
Xout_l        ibn_l     vbp       vdd       vdd  sg13_lv_pmos w=10u  l=1u    m=5  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 20 uA

Xout_tx_p_cas ibp_tx    vcn       out_mid   vss  sg13_lv_nmos w=2u   l=0.5u  m=25 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xout_tx_p     out_mid   vbn       vss       vss  sg13_lv_nmos w=2u   l=2u    m=25 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; 100 uA

* ------------------------------------------------------------------------------
* VDD/2 reference
* ------------------------------------------------------------------------------

* Switches at both ends, sized alike, so their small drops cancel at vref.
Xdiv_top_sw   div_top   pd        vdd       vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xdiv_upper    div_top   vref      vss            rppd w=0.5u l=192u                                                 ; 100 kohm
Xdiv_lower    vref      div_bot   vss            rppd w=0.5u l=192u
Xdiv_bot_sw   div_bot   pdb       vss       vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xdiv_filter   vref      vss                      cap_cmim w=20u l=20u                                               ; about 0.6 pF, 30 ns

.ends bias
