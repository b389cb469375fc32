Aalspur txdrv return-loss bench
* ==============================================================================
* txdrv_rl.sp  Return loss of the output stage alone at its pads
* ==============================================================================

* data = 1 holds a steady one, data = 0 a steady zero
.param data=1

* ------------------------------------------------------------------------------
* Supplies and register levels
* ------------------------------------------------------------------------------

vsupply vdd  0 {vdd}
vpe1    pe1  0 {vdd}
vpe0    pe0  0 {vdd}

* ------------------------------------------------------------------------------
* Bias currents
* ------------------------------------------------------------------------------

* The bias block forces a bandgap voltage across rppd, so each 100 uA output
* follows the resistor's corner and temperature. This bar sets the unit.
vbandgap  bandgap   0         0.5
vunit     bandgap   unit      0
xunit     unit      0         0    rppd w=1u l=19.2u   ; 100 uA at typical, 27 C

* Mirror outputs with the output impedance of the bias block at typical. The
* PMOS output's 18 kohm is coupled through 1 uF, so the DC current stays the
* unit's. The cascoded NMOS output is left without a resistor, because its
* output resistance is far above the diode's.
fbias_n   vdd       ibn_tx    vunit 1
rbias_n   ibn_tx    ibn_ac    18k
cbias_n   ibn_ac    0         1u
cdrain_n  ibn_tx    0         160f
fbias_p   ibp_tx    0         vunit 1
cdrain_p  ibp_tx    0         50f

* ------------------------------------------------------------------------------
* Main gate drives from the pre-driver
* ------------------------------------------------------------------------------

* Levels and output resistances of the pre-driver at typical, high through its
* rppd pull-ups. A steady one holds gpp and gnp low. The sources hold steady
* levels with no edges, since the AC sweep reads only the operating point.
.param p_low=0.04 n_low=0.07 p_up=410 n_up=650 p_down=15 n_down=41

vgpp_src  gpp_src   0   {data*p_low + (1-data)*vdd}
rgpp      gpp_src   gpp {data*p_down + (1-data)*p_up}
vgnp_src  gnp_src   0   {data*n_low + (1-data)*vdd}
rgnp      gnp_src   gnp {data*n_down + (1-data)*n_up}
vgpn_src  gpn_src   0   {(1-data)*p_low + data*vdd}
rgpn      gpn_src   gpn {(1-data)*p_down + data*p_up}
vgnn_src  gnn_src   0   {(1-data)*n_low + data*vdd}
rgnn      gnn_src   gnn {(1-data)*n_down + data*n_up}

* ------------------------------------------------------------------------------
* Window and steering drives from pe_gates
* ------------------------------------------------------------------------------

* Windows closed and dummies on, as pe_gates holds them within a run of bits,
* through its output resistances at typical
vg_pp_src g_pp_src  0       {vdd}
rg_pp     g_pp_src  g_pp    131
vg_pn_src g_pn_src  0       {vdd}
rg_pn     g_pn_src  g_pn    131
vg_np_src g_np_src  0       0
rg_np     g_np_src  g_np    158
vg_nn_src g_nn_src  0       0
rg_nn     g_nn_src  g_nn    158
vsteer_p  steer_src_p 0     0
rsteer_p  steer_src_p steer_p 74
vsteer_n  steer_src_n 0     {vdd}
rsteer_n  steer_src_n steer_n 356

* ------------------------------------------------------------------------------
* Common-mode trim and sense
* ------------------------------------------------------------------------------

* Trim gate held at the CMFB amplifier's typical output through its output
* resistance. The pad loads hold the common mode in its place.
vcmfb_src vcmfb_src 0       0.59
rcmfb     vcmfb_src vcmfb   9.4k
csense    vcm_sense 0       250f   ; CMFB sense gate, 8u/8u, and its wire

* ------------------------------------------------------------------------------
* Device under test and pads
* ------------------------------------------------------------------------------

xdrv gpp gpn gnp gnn g_pp g_pn g_np g_nn steer_p steer_n pe1 pe0 ibn_tx ibp_tx vcmfb
+ txp txn vcm_sense vdd 0 txdrv

cpad_p    txp       0       200f
cpad_n    txn       0       200f

* ------------------------------------------------------------------------------
* Measurement port
* ------------------------------------------------------------------------------

* The 50 ohm loads to VDD/2 are the port's reference impedance, so they are
* not part of what is measured. A 1 V differential source behind them makes
* the differential pad voltage (Z / (Z + 100)) of the stage's impedance Z.
vport_p   port_p    0       dc {vdd/2} ac 0.5
vport_n   port_n    0       dc {vdd/2} ac 0.5 180
rport_p   port_p    txp     50
rport_n   port_n    txn     50

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1

* steady one
op
let pad_common = (v(txp) + v(txn))/2
let pad_diff = v(txp) - v(txn)
echo "pad_common_one_v = $&pad_common"
echo "pad_diff_one_v = $&pad_diff"
ac dec 40 10meg 1.25g
wrdata port_one.txt real(v(txp)-v(txn)) imag(v(txp)-v(txn))

* steady zero
alterparam data=0
reset
op
let pad_common = (v(txp) + v(txn))/2
let pad_diff = v(txp) - v(txn)
echo "pad_common_zero_v = $&pad_common"
echo "pad_diff_zero_v = $&pad_diff"
ac dec 40 10meg 1.25g
wrdata port_zero.txt real(v(txp)-v(txn)) imag(v(txp)-v(txn))
.endc

.end
