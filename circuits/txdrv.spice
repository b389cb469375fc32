* ==============================================================================
* txdrv.spice  Main and emphasis H-bridges with back-termination
* ==============================================================================

* Junction areas: one finger as = ad = W*0.34u and ps = pd = 2*(W+0.34u).
* With ng fingers (even) as = ad = W*0.17u and ps = pd = W + ng*0.34u.
* Multiplied units (m) carry the values of one unit.

.subckt txdrv gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb
+ txp txn vcm_sense vdd vss

* ------------------------------------------------------------------------------
* Bias diodes, 50 uA units
* ------------------------------------------------------------------------------

* Tail units run at L = 1u because at L = 0.5u the current falls 8 % per
* 100 mV of Vds near the 0.15 V floor, which moves the swing with the pads.
xdiode_n ibn_tx ibn_tx vss vss sg13_lv_nmos w=24u l=1u ng=4 m=2
+ as=4.08p ad=4.08p ps=25.36u pd=25.36u
xdiode_p ibp_tx ibp_tx vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=2
+ as=5.44p ad=5.44p ps=33.36u pd=33.36u

* Mirror gate decoupling
xdecap_n ibn_tx vss cap_cmim w=26u l=26u
xdecap_p vdd ibp_tx cap_cmim w=26u l=26u

* ------------------------------------------------------------------------------
* Main bridge, 3 mA
* ------------------------------------------------------------------------------

* The tails sit at 0.2 to 0.3 V of Vds against 0.45 V in the diodes. The main
* tails carry 60 units, which settles the pad swing where an ideal 2.95 mA
* driver puts it, so they get no extra units for the lower Vds.
xtail_mp  tail_mp ibp_tx vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=60
+ as=5.44p ad=5.44p ps=33.36u pd=33.36u
* About 83 % fixed, the rest from the trim device
xtail_mn  tail_mn ibn_tx vss vss sg13_lv_nmos w=24u l=1u ng=4 m=50
+ as=4.08p ad=4.08p ps=25.36u pd=25.36u
* Widened with the fixed part, so the trim keeps its share of the tail
xtrim     tail_mn vcmfb  vss vss sg13_lv_nmos w=26.8u l=1u ng=4
+ as=4.556p ad=4.556p ps=28.16u pd=28.16u

* 0.84 V of Vsg at ss, 3.3 mA in 0.27 V at -40 C. Each P gate has its own
* drive that crosses low, so one P switch always carries the tail.
xmain_pp  txp gpp tail_mp vdd sg13_lv_pmos w=126u l=0.13u ng=24
+ as=21.42p ad=21.42p ps=134.16u pd=134.16u
xmain_pn  txn gpn tail_mp vdd sg13_lv_pmos w=126u l=0.13u ng=24
+ as=21.42p ad=21.42p ps=134.16u pd=134.16u
* 0.9 V of Vgs at ss, 3.5 mA in 0.27 V. Their drives cross high.
xmain_np  txp gnp tail_mn vss sg13_lv_nmos w=28u  l=0.13u ng=6
+ as=4.76p ad=4.76p ps=30.04u  pd=30.04u
xmain_nn  txn gnn tail_mn vss sg13_lv_nmos w=28u  l=0.13u ng=6
+ as=4.76p ad=4.76p ps=30.04u  pd=30.04u

* ------------------------------------------------------------------------------
* Emphasis enables
* ------------------------------------------------------------------------------

xinv0_n pe0_b pe0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv0_p pe0_b pe0 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_n pe1_b pe1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1_p pe1_b pe1 vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 1 mA unit gates

* Wide pass gates and about 0.6 pF on each gate net hold the tail gates at
* the mirror level while the bridge switches.
xpass0_nn bias_en0 pe0   ibn_tx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpass0_np bias_en0 pe0_b ibn_tx vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoff0_n   bias_en0 pe0_b vss    vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xpass0_pn bias_ep0 pe0   ibp_tx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpass0_pp bias_ep0 pe0_b ibp_tx vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoff0_p   bias_ep0 pe0   vdd    vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xdecap0_n bias_en0 vss cap_cmim w=20u l=20u
xdecap0_p vdd bias_ep0 cap_cmim w=20u l=20u

* 2 mA unit gates
xpass1_nn bias_en1 pe1   ibn_tx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpass1_np bias_en1 pe1_b ibn_tx vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoff1_n   bias_en1 pe1_b vss    vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xpass1_pn bias_ep1 pe1   ibp_tx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xpass1_pp bias_ep1 pe1_b ibp_tx vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xoff1_p   bias_ep1 pe1   vdd    vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xdecap1_n bias_en1 vss cap_cmim w=20u l=20u
xdecap1_p vdd bias_ep1 cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Emphasis bridges, 1 mA and 2 mA
* ------------------------------------------------------------------------------

* Each setting has its own bridge, so the tail-node charge released when the
* window opens scales with the current in use. Each tail carries 5 % more
* units than its current, for its lower Vds.
xtail_ep0 tail_ep0 bias_ep0 vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=21
+ as=5.44p ad=5.44p ps=33.36u pd=33.36u
xtail_en0 tail_en0 bias_en0 vss vss sg13_lv_nmos w=24u l=1u ng=4 m=21
+ as=4.08p ad=4.08p ps=25.36u pd=25.36u
xemph0_pp txp g_pp tail_ep0 vdd sg13_lv_pmos w=40u l=0.13u ng=8
+ as=6.8p  ad=6.8p  ps=42.72u pd=42.72u
xemph0_pn txn g_pn tail_ep0 vdd sg13_lv_pmos w=40u l=0.13u ng=8
+ as=6.8p  ad=6.8p  ps=42.72u pd=42.72u
xemph0_np txp g_np tail_en0 vss sg13_lv_nmos w=10u l=0.13u ng=2
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xemph0_nn txn g_nn tail_en0 vss sg13_lv_nmos w=10u l=0.13u ng=2
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

xtail_ep1 tail_ep1 bias_ep1 vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=42
+ as=5.44p ad=5.44p ps=33.36u pd=33.36u
xtail_en1 tail_en1 bias_en1 vss vss sg13_lv_nmos w=24u l=1u ng=4 m=42
+ as=4.08p ad=4.08p ps=25.36u pd=25.36u
xemph1_pp txp g_pp tail_ep1 vdd sg13_lv_pmos w=80u l=0.13u ng=16
+ as=13.6p ad=13.6p ps=85.44u pd=85.44u
xemph1_pn txn g_pn tail_ep1 vdd sg13_lv_pmos w=80u l=0.13u ng=16
+ as=13.6p ad=13.6p ps=85.44u pd=85.44u
xemph1_np txp g_np tail_en1 vss sg13_lv_nmos w=20u l=0.13u ng=4
+ as=3.4p  ad=3.4p  ps=21.36u pd=21.36u
xemph1_nn txn g_nn tail_en1 vss sg13_lv_nmos w=20u l=0.13u ng=4
+ as=3.4p  ad=3.4p  ps=21.36u pd=21.36u

* ------------------------------------------------------------------------------
* Gate feedthrough cancellation
* ------------------------------------------------------------------------------

* Each emphasis gate edge pushes channel and overlap charge into its own pad.
* A capacitor from that gate to the opposite pad makes the kick common mode.
* Without it the kick at window close adds about 0.6 dB at pe_cur 0. The
* values are set by simulation, in proportion to the switch widths.
xneutral_pp g_pp txn cap_cmim w=5.77u l=5.77u
xneutral_pn g_pn txp cap_cmim w=5.77u l=5.77u
xneutral_np g_np txn cap_cmim w=3.27u l=3.27u
xneutral_nn g_nn txp cap_cmim w=3.27u l=3.27u

* ------------------------------------------------------------------------------
* Steering path
* ------------------------------------------------------------------------------

* Outside the window each emphasis tail pair keeps running through a dummy
* switch pair into a replica of the pad levels, so the tails never leave
* saturation and no charge is released when the window opens. Each dummy is
* the size of the switch that it stands in for, so the tail node hardly
* moves at the handover.
xdummy0_p steer_mp steer_p tail_ep0 vdd sg13_lv_pmos w=40u l=0.13u ng=8
+ as=6.8p  ad=6.8p  ps=42.72u pd=42.72u
xdummy0_n steer_mn steer_n tail_en0 vss sg13_lv_nmos w=10u l=0.13u ng=2
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xdummy1_p steer_mp steer_p tail_ep1 vdd sg13_lv_pmos w=80u l=0.13u ng=16
+ as=13.6p ad=13.6p ps=85.44u pd=85.44u
xdummy1_n steer_mn steer_n tail_en1 vss sg13_lv_nmos w=20u l=0.13u ng=4
+ as=3.4p  ad=3.4p  ps=21.36u pd=21.36u

* 50 ohm each side of the tap, so 3 mA spreads the replica by the pads' 0.3 V
xreplica_p steer_mp steer_mid vss rppd w=12u l=2u
xreplica_n steer_mid steer_mn vss rppd w=12u l=2u
* About 300 ohm at the tap, so 0.1 mA of P to N tail mismatch moves it 30 mV
xdivider_p vdd steer_mid vss rppd w=2u l=4.4u
xdivider_n steer_mid vss vss rppd w=2u l=4.4u
xdecap_mid steer_mid vss cap_cmim w=20u l=20u

* ------------------------------------------------------------------------------
* Tail hold across the window crossing
* ------------------------------------------------------------------------------

* When the window gates of a bridge run past one UI, the closing gate of one
* edge falls before the opening gate of the next rises, and no steering path
* is on yet. The bridge's P and N tails then pass their current through a
* capacitor between the two tail nodes (1.4 pF and 2.9 pF, about 0.07 V per
* 100 ps of gap). An N switch on the low side connects it only while the
* bridge is enabled, because at pe_cur 0 each window would charge it from
* the pads.
xhold0    tail_ep0 hold0 cap_cmim w=31u l=31u
xhold0_sw hold0 pe0 tail_en0 vss sg13_lv_nmos w=20u l=0.13u ng=4
+ as=3.4p  ad=3.4p  ps=21.36u pd=21.36u
xhold1    tail_ep1 hold1 cap_cmim w=44u l=44u
xhold1_sw hold1 pe1 tail_en1 vss sg13_lv_nmos w=40u l=0.13u ng=8
+ as=6.8p  ad=6.8p  ps=42.72u pd=42.72u

* ------------------------------------------------------------------------------
* Back-termination and common-mode sense
* ------------------------------------------------------------------------------

* 100 ohm including both heads
xterm  txp txn       vss rppd w=6u   l=2.04u
* 5.7 kohm typical, above 5 kohm at bcs
xsense_p txp vcm_sense vss rppd w=0.5u l=11u
xsense_n txn vcm_sense vss rppd w=0.5u l=11u

.ends txdrv
