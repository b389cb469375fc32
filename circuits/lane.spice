* ==============================================================================
* lane.spice  Top level of the transmitter lane with wire loads
* ==============================================================================

* ------------------------------------------------------------------------------
* Transmitter from serial data to the pads
* ------------------------------------------------------------------------------

.subckt tx serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd vss

* ------------------------------------------------------------------------------
* Emphasis timing and pre-driver
* ------------------------------------------------------------------------------

xrep     serial dp dn ibn_r vdd vss                        dly_replica
xearly   serial e1 e0 ibn_e d_e vdd vss                    dly_early
xlate    serial l1 l0 ibn_l d_l vdd vss                    dly_late
xpeg     d_e d_l g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 vdd vss  pe_gates
xpre     dp dn gpp gpn gnp gnn vdd vss                     predrv

* ------------------------------------------------------------------------------
* Output stage, common mode and bias
* ------------------------------------------------------------------------------

xdrv     gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb txp txn vcm_sense vdd vss  txdrv
xcmfb    vcm_sense vref ibn_cm vcmfb vdd vss               cmfb
xbias    pd ibn_tx ibp_tx ibn_cm ibn_r ibn_e ibn_l vref vdd vss  bias

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_dp       dp       vss  8f
cw_dn       dn       vss  8f
cw_de       d_e      vss  8f
cw_dl       d_l      vss  8f

* Main and emphasis gate drives, from the pre-driver and the window gates to
* the output stage's gate ports. The drawn stage carries its own wiring from
* its ports to the switches (its extraction), so these keep only the stretch
* outside it: about 40 um of Metal2 beside the stage's channels, 4 fF.
cw_main_pp  gpp      vss  4f
cw_main_pn  gpn      vss  4f
cw_main_np  gnp      vss  4f
cw_main_nn  gnn      vss  4f
cw_gpp      g_pp     vss  4f
cw_gpn      g_pn     vss  4f
cw_gnp      g_np     vss  4f
cw_gnn      g_nn     vss  4f
cw_steer_p  steer_p  vss  4f
cw_steer_n  steer_n  vss  4f

* The bridges' outputs to the pads lie inside the drawn stage, whose
* extraction carries them.

.ends tx

* ------------------------------------------------------------------------------
* Lane from parallel bits to the pads
* ------------------------------------------------------------------------------

.subckt lane ck_in d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck_par ck_word dcc4 dcc3 dcc2 dcc1 dcc0 pe1 pe0 e1 e0 l1 l0 pd swap cmp_clk
+ cmp_out txp txn vdd vss

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------

xckin    ck_in ck_buf vdd vss                              ckin
xdcc     ck_buf dcc4 dcc3 dcc2 dcc1 dcc0 ck_dc vdd vss     dcc
xckgen   ck_dc ck ckb vdd vss                              ckgen

xdiv1    ck      ck2     ck2b     vdd vss                  div2
xdiv2    ck2     ck4     ck4b     vdd vss                  div2
xdiv3    ck4     ck_par  ck_parb  vdd vss                  div2
xdiv4    ck_par  ck_word ck_wordb vdd vss                  div2

* ------------------------------------------------------------------------------
* Serialiser tree, bit 0 of each group first
* ------------------------------------------------------------------------------

xm16_0   d0   d8   ck_parb ck_par s8_0 vdd vss           latch_mux
xm16_1   d1   d9   ck_parb ck_par s8_1 vdd vss           latch_mux
xm16_2   d2   d10  ck_parb ck_par s8_2 vdd vss           latch_mux
xm16_3   d3   d11  ck_parb ck_par s8_3 vdd vss           latch_mux
xm16_4   d4   d12  ck_parb ck_par s8_4 vdd vss           latch_mux
xm16_5   d5   d13  ck_parb ck_par s8_5 vdd vss           latch_mux
xm16_6   d6   d14  ck_parb ck_par s8_6 vdd vss           latch_mux
xm16_7   d7   d15  ck_parb ck_par s8_7 vdd vss           latch_mux

xm8_0    s8_0 s8_4 ck4 ck4b s4_0 vdd vss                   latch_mux
xm8_1    s8_1 s8_5 ck4 ck4b s4_1 vdd vss                   latch_mux
xm8_2    s8_2 s8_6 ck4 ck4b s4_2 vdd vss                   latch_mux
xm8_3    s8_3 s8_7 ck4 ck4b s4_3 vdd vss                   latch_mux

xm4_0    s4_0 s4_2 ck2 ck2b s2_0 vdd vss                   latch_mux
xm4_1    s4_1 s4_3 ck2 ck2b s2_1 vdd vss                   latch_mux

xm2      s2_0 s2_1 ck ckb serial vdd vss                   latch_mux

* ------------------------------------------------------------------------------
* Transmitter
* ------------------------------------------------------------------------------

xtx      serial e1 e0 l1 l0 pe1 pe0 pd txp txn vdd vss   tx

* ------------------------------------------------------------------------------
* Duty detector
* ------------------------------------------------------------------------------

xfilt    ck ckb vf_p vf_n vdd vss                          duty_filt
xsa      vf_p vf_n swap cmp_clk cmp_out vdd vss            strongarm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* Clock spine from ckgen to the last stage, the filters and the first divider
cw_ck       ck       vss  20f
cw_ckb      ckb      vss  20f
cw_ckbuf    ck_buf   vss  10f
cw_ckdc     ck_dc    vss  10f

* Divided clocks fan out along the tree
cw_ck2      ck2      vss  15f
cw_ck2b     ck2b     vss  15f
cw_ck4      ck4      vss  20f
cw_ck4b     ck4b     vss  20f
cw_ckpar    ck_par   vss  40f
cw_ckparb   ck_parb  vss  30f
cw_ckword   ck_word  vss  20f

* Tree nets
cw_s8_0     s8_0     vss  8f
cw_s8_1     s8_1     vss  8f
cw_s8_2     s8_2     vss  8f
cw_s8_3     s8_3     vss  8f
cw_s8_4     s8_4     vss  8f
cw_s8_5     s8_5     vss  8f
cw_s8_6     s8_6     vss  8f
cw_s8_7     s8_7     vss  8f
cw_s4_0     s4_0     vss  8f
cw_s4_1     s4_1     vss  8f
cw_s4_2     s4_2     vss  8f
cw_s4_3     s4_3     vss  8f
cw_s2_0     s2_0     vss  8f
cw_s2_1     s2_1     vss  8f

* Serial data to the three delay cells
cw_serial   serial   vss  30f

.ends lane
