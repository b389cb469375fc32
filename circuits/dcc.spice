* ==============================================================================
* dcc.spice  Duty-cycle corrector with 5-bit non-uniform code
* ==============================================================================

* Junctions: one finger per device, m copies for width; as=ad=w*0.34u and
* ps=pd=2*(w+0.34u) per copy.

* The fine stage ramps its node with binary multiples of one current source,
* all mirrored from an always-on rppd reference, so each step follows that
* resistor rather than the strength of the switches. The end stage adds a
* resistor-limited edge only at codes 0 and 31 for the coarse reach.

* A code bit at vdd switches on its pull-down leg and off its pull-up leg, so a
* higher code gives a later falling and an earlier rising edge of ck_dc.

* ------------------------------------------------------------------------------
* dcc_fine
* ------------------------------------------------------------------------------

.subckt dcc_fine a x dcc4 dcc3 dcc2 dcc1 dcc0 vbp vbn vdd vss

* clock switches
Xpck        x      a      up     vdd  sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ sized to drop little against the sources
Xnck        x      a      dn     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* always-on sources
Xpbase      up     vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=48 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 48 units, mirrored from the rppd reference
Xnbase      dn     vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=48 as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ wider than the reference, balances the two edges

* code legs
Xpl0        up     dcc0   ps0    vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ on at a code bit of 0
Xps0        ps0    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ weight 1
Xnl0        dn     dcc0   ns0    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ on at a code bit of 1
Xns0        ns0    vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xpl1        up     dcc1   ps1    vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xps1        ps1    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=2 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ weight 2
Xnl1        dn     dcc1   ns1    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xns1        ns1    vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=2 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xpl2        up     dcc2   ps2    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xps2        ps2    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=4 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ weight 4
Xnl2        dn     dcc2   ns2    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xns2        ns2    vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=4 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xpl3        up     dcc3   ps3    vdd  sg13_lv_pmos w=3.2u l=0.13u ng=1 m=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
Xps3        ps3    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ weight 8
Xnl3        dn     dcc3   ns3    vss  sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xns3        ns3    vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=8 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xpl4        up     dcc4   ps4    vdd  sg13_lv_pmos w=6.4u l=0.13u ng=1 m=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u
Xps4        ps4    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=16 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ weight 16
Xnl4        dn     dcc4   ns4    vss  sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
Xns4        ns4    vbn    vss    vss  sg13_lv_nmos w=0.7u l=0.5u ng=1 m=16 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* ramp capacitance
Xcn         vss    x      vss    vss  sg13_lv_nmos w=2.3u l=1u ng=1 m=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u  $ swamps the switch charge sharing
Xcp         vdd    x      vdd    vdd  sg13_lv_pmos w=2.3u l=1u ng=1 m=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u
.ends dcc_fine

* ------------------------------------------------------------------------------
* dcc_end
* ------------------------------------------------------------------------------

.subckt dcc_end a x dcc4 dcc3 dcc2 dcc1 dcc0 vdd vss

* clock switches
Xpck        up     a      vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xnck        dn     a      vss    vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* resistor legs
Xrup        up     x      vss         rppd w=1u l=14u  $ sets the end-code edge
Xrdn        x      dn     vss         rppd w=1u l=14u

* bypass legs
Xpstrong    x      all_one up     vdd  sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ off only at code 31
Xnstrong    x      any_one dn     vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ off only at code 0

* end-code decode
Xdnn0       nand_out dcc0   nand1  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdnn1       nand1  dcc1   nand2  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdnn2       nand2  dcc2   nand3  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdnn3       nand3  dcc3   nand4  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdnn4       nand4  dcc4   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdnp0       nand_out dcc0   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdnp1       nand_out dcc1   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdnp2       nand_out dcc2   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdnp3       nand_out dcc3   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdnp4       nand_out dcc4   vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrp0       nor_out dcc0   nor1   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrp1       nor1   dcc1   nor2   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrp2       nor2   dcc2   nor3   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrp3       nor3   dcc3   nor4   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrp4       nor4   dcc4   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrn0       nor_out dcc0   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrn1       nor_out dcc1   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrn2       nor_out dcc2   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrn3       nor_out dcc3   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrn4       nor_out dcc4   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xall_n      all_one nand_out vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xall_p      all_one nand_out vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xany_n      any_one nor_out vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xany_p      any_one nor_out vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends dcc_end

* ------------------------------------------------------------------------------
* dcc
* ------------------------------------------------------------------------------

.subckt dcc ck_buf dcc4 dcc3 dcc2 dcc1 dcc0 ck_dc vdd vss

* leg bias
Xrref       vdd    vbn    vss         rppd w=0.5u l=58u  $ always-on reference, sets every leg current
Xnref       vbn    vbn    vss    vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnmir       vbp    vbn    vss    vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpref       vbp    vbp    vdd    vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1 m=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcbn        vss    vbn    vss    vss  sg13_lv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds the bias against clock kick
Xcbp        vdd    vbp    vdd    vdd  sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine stage
Xfine   ck_buf fine_x dcc4 dcc3 dcc2 dcc1 dcc0 vbp vbn vdd vss dcc_fine
Xfine_out_n mid    fine_x vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ skewed low, moves the zero-skew code toward mid-range
Xfine_out_p mid    fine_x vdd    vdd  sg13_lv_pmos w=1.7u l=0.13u ng=1 m=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u

* end-code stage
Xend    mid end_x dcc4 dcc3 dcc2 dcc1 dcc0 vdd vss dcc_end
Xend_out_n  ck_dc  end_x  vss    vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xend_out_p  ck_dc  end_x  vdd    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends dcc
