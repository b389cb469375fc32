* ==============================================================================
* loaded_pads.spice  Ideal 100 ohm stand-in with doubled pad capacitance
* ==============================================================================

* As ideal_termination.spice, with 200 fF more on each pad
.subckt txdrv gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb
+ txp txn vcm_sense vdd vss
rterm     txp       txn       100
cextra_p  txp       vss       200f
cextra_n  txn       vss       200f
rdiode_n  ibn_tx    vss       3.3k
rdiode_p  vdd       ibp_tx    5.4k
rsense    vcm_sense vss       1meg
.ends txdrv
