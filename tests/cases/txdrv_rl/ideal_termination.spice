* ==============================================================================
* ideal_termination.spice  Ideal 100 ohm stand-in for the output stage
* ==============================================================================

* The bias, sense and gate ports get DC paths only, none of which touches a
* pad, so the pads see exactly 100 ohm and the bench's own 200 fF each.
.subckt txdrv gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb
+ txp txn vcm_sense vdd vss
rterm     txp       txn       100
rdiode_n  ibn_tx    vss       3.3k
rdiode_p  vdd       ibp_tx    5.4k
rsense    vcm_sense vss       1meg
.ends txdrv
