* ==============================================================================
* strongarm.spice  StrongARM comparator with input swap and SR latch
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

.subckt strongarm vf_p vf_n swap cmp_clk cmp_out vdd vss

* input swap
Xsw_n       swapb  swap   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xsw_p       swapb  swap   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xsp_n       inp    swapb  vf_p   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsp_p       inp    swap   vf_p   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsn_n       inn    swapb  vf_n   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsn_p       inn    swap   vf_n   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxp_n       inp    swap   vf_n   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxp_p       inp    swapb  vf_n   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxn_n       inn    swap   vf_p   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xxn_p       inn    swapb  vf_p   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch core
Xtail       tail   cmp_clk vss    vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak clocked tail, a longer integration keeps ff decisions clean
Xinp        dp     inp    tail   vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long input pair for lower offset
Xinn        dn     inn    tail   vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlnp        outn   outp   dp     vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlnn        outp   outn   dn     vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlpp        outn   outp   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlpn        outp   outn   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
Xpro        outn   cmp_clk vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xprq        outp   cmp_clk vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xprd        dp     cmp_clk vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpre        dn     cmp_clk vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* Equal inverters load outn and outp the same in either latch state, so the
* held decision cannot bias the next one.
Xbs_n       set    outn   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbs_p       set    outn   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbr_n       reset  outp   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbr_p       reset  outp   vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlq_na      q      reset  vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlq_nb      q      qb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlq_pa      lq_m   reset  vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlq_pb      q      qb     lq_m   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlb_na      qb     set    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlb_nb      qb     q      vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xlb_pa      lb_m   set    vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlb_pb      qb     q      lb_m   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_n      cmp_out qb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xbuf_p      cmp_out qb     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends strongarm
