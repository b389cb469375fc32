* ==============================================================================
* duty_filt.spice  Low-pass filters of the true and complement clocks
* ==============================================================================

.subckt duty_filt ck ckb vf_p vf_n vdd vss

* true clock
Xrp         ck     vf_p   vss         rppd w=0.5u l=150u  $ about 190 ns with the cmim below
Xcp         vf_p   vss                cap_cmim w=40u l=40u

* complement clock
Xrn         ckb    vf_n   vss         rppd w=0.5u l=150u
Xcn         vf_n   vss                cap_cmim w=40u l=40u
.ends duty_filt
