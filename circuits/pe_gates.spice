* ==============================================================================
* pe_gates.spice  Window gates and polarity into four switch drives
* ==============================================================================

* Junction areas: as = ad = W*0.34u and ps = pd = 2*(W+0.34u) on every device.
* Every device is one finger; m repeats a whole device with its junctions.

.subckt pe_gates d_e d_l g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 vdd vss

* ------------------------------------------------------------------------------
* Matched true and complement of both edges
* ------------------------------------------------------------------------------

xa_e_n      e_a    d_e    vss vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xa_e_p      e_a    d_e    vdd vdd sg13_lv_pmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtrue_e_n   e_true e_a    vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtrue_e_p   e_true e_a    vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpass_e_n   e_pass vdd    d_e vss sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; stands in for the first inverter
xpass_e_p   e_pass vss    d_e vdd sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomp_e_n   e_comp e_pass vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomp_e_p   e_comp e_pass vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xkeep_e_c_n e_comp e_true vss vss sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; cross pair pulls the split together
xkeep_e_c_p e_comp e_true vdd vdd sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xkeep_e_t_n e_true e_comp vss vss sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xkeep_e_t_p e_true e_comp vdd vdd sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

xa_l_n      l_a    d_l    vss vss sg13_lv_nmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; also drives the steering gates
xa_l_p      l_a    d_l    vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xtrue_l_n   l_true l_a    vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtrue_l_p   l_true l_a    vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xpass_l_n   l_pass vdd    d_l vss sg13_lv_nmos w=6u  l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; stands in for the first inverter
xpass_l_p   l_pass vss    d_l vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcomp_l_n   l_comp l_pass vss vss sg13_lv_nmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcomp_l_p   l_comp l_pass vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xkeep_l_c_n l_comp l_true vss vss sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; cross pair pulls the split together
xkeep_l_c_p l_comp l_true vdd vdd sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xkeep_l_t_n l_true l_comp vss vss sg13_lv_nmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xkeep_l_t_p l_true l_comp vdd vdd sg13_lv_pmos w=2u  l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Enable from pe_cur
* ------------------------------------------------------------------------------

* At pe_cur 0 the emphasis tails are off and their nodes float, so every window
* gate is held closed to keep those nodes off the pads. The dummies stay on.
xpe_off_pa pe_off_mid pe1    vdd        vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; static register levels
xpe_off_pb pe_off     pe0    pe_off_mid vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpe_off_na pe_off     pe1    vss        vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xpe_off_nb pe_off     pe0    vss        vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xen_n      en         pe_off vss        vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; static, into 384u of rail device gate
xen_p      en         pe_off vdd        vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xen_b_n    en_b       en     vss        vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; static, into 512u of rail device gate
xen_b_p    en_b       en     vdd        vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* g_pp and g_pn never open together, so their pull-down stacks share one rail
* device, and g_np and g_nn share one in their pull-up stacks. Both sit in
* series with the opening edge, so they are made wide enough that the opening
* moves by less than 1 ps at typical.
xp_en      p_en       en     vss        vss sg13_lv_nmos w=16u  l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u m=24  ; window opens 0.8 ps later at typical
xn_en      n_en       en_b   vdd        vdd sg13_lv_pmos w=16u  l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u m=32  ; PMOS, so wider for the same step

* The shared nodes would float at pe_cur 0 and take charge from a held gate
* each time its stack turns on. Tying each to the far rail turns the stack off.
xp_en_off  p_en       en     vdd        vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; static, against the rail device leakage
xn_en_off  n_en       en_b   vss        vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; static

* ------------------------------------------------------------------------------
* Window with d_e high
* ------------------------------------------------------------------------------

xg_pp_pa g_pp     l_comp vdd      vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; drives the 60u P switch directly
xg_pp_pb g_pp     e_true vdd      vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_pp_na g_pp_mid l_comp p_en     vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_pp_ph g_pp     en     vdd      vdd sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; holds the closed gate at pe_cur 0, small for the edge loads
xg_pp_nb g_pp     e_true g_pp_mid vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; opening edge on the inner gate
xg_nn_na g_nn     l_true vss      vss sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; drives the 24u N switch directly
xg_nn_nb g_nn     e_comp vss      vss sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xg_nn_pa g_nn_mid l_true n_en     vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_nn_nh g_nn     en_b   vss      vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; holds the closed gate at pe_cur 0, small for the edge loads
xg_nn_pb g_nn     e_comp g_nn_mid vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; opening edge on the inner gate

* ------------------------------------------------------------------------------
* Window with d_e low
* ------------------------------------------------------------------------------

xg_pn_pa g_pn     l_true vdd      vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; drives the 60u P switch directly
xg_pn_pb g_pn     e_comp vdd      vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_pn_na g_pn_mid l_true p_en     vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_pn_ph g_pn     en     vdd      vdd sg13_lv_pmos w=1u  l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; holds the closed gate at pe_cur 0, small for the edge loads
xg_pn_nb g_pn     e_comp g_pn_mid vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; opening edge on the inner gate
xg_np_na g_np     l_comp vss      vss sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; drives the 24u N switch directly
xg_np_nb g_np     e_true vss      vss sg13_lv_nmos w=4u  l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xg_np_pa g_np_mid l_comp n_en     vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xg_np_nh g_np     en_b   vss      vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u   ; holds the closed gate at pe_cur 0, small for the edge loads
xg_np_pb g_np     e_true g_np_mid vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; opening edge on the inner gate

* ------------------------------------------------------------------------------
* Steering drives
* ------------------------------------------------------------------------------

* The dummy switches take the emphasis tails while the window is closed.
* They turn on from the first-stage late signals, one stage before the window
* gates close, and turn off only after a window gate has opened, so a tail
* always has a path. The gate of the idle switch is the series partner of the
* late input. steer_p is low and steer_n high while the dummies conduct.

* steer_p falls on the late edge, rises once g_pp or g_pn has fallen
xsteer_p_na_l steer_p     l_pass steer_p_mid vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 2-stack into 210 fF of dummy gate
xsteer_p_na_g steer_p     g_pp   steer_p_mid vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsteer_p_nb_l steer_p_mid l_a    vss         vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsteer_p_nb_g steer_p_mid g_pn   vss         vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsteer_p_pa_l steer_p_pa  l_pass vdd         vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; wide, so the P dummies let go soon after the window opens
xsteer_p_pa_g steer_p     g_pp   steer_p_pa  vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xsteer_p_pb_l steer_p_pb  l_a    vdd         vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xsteer_p_pb_g steer_p     g_pn   steer_p_pb  vdd sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* steer_n rises on the late edge, falls once g_np or g_nn has risen
xsteer_n_pa_l steer_n_mid l_a    vdd         vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 2-stack into 65 fF of dummy gate
xsteer_n_pa_g steer_n_mid g_nn   vdd         vdd sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsteer_n_pb_l steer_n     l_pass steer_n_mid vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xsteer_n_pb_g steer_n     g_np   steer_n_mid vdd sg13_lv_pmos w=8u  l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsteer_n_na_l steer_n_na  l_a    vss         vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u   ; slow edge, small for the late and window loads
xsteer_n_na_g steer_n     g_nn   steer_n_na  vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xsteer_n_nb_l steer_n_nb  l_pass vss         vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xsteer_n_nb_g steer_n     g_np   steer_n_nb  vss sg13_lv_nmos w=3u  l=0.13u as=1.02p ad=1.02p ps=6.68u  pd=6.68u

.ends pe_gates
