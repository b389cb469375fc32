# ==============================================================================
# constraint.sdc  Clocks and port timing of the lane logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks from the divider chain
# ------------------------------------------------------------------------------

create_clock -name ck_par  -period 6.4  -waveform {0 3.2} [get_ports ck_par]
create_clock -name ck_word -period 12.8 -waveform {0 6.4} [get_ports ck_word]

# ck_word toggles one divider delay after a rising ck_par edge
set divider_min 0.04
set divider_max 0.25
set_clock_latency -source -early $divider_min [get_clocks ck_word]
set_clock_latency -source -late  $divider_max [get_clocks ck_word]

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The gearbox samples ck_word as data on the falling edge of ck_par
set_input_delay -clock ck_par -min $divider_min [get_ports ck_word]
set_input_delay -clock ck_par -max $divider_max [get_ports ck_word]

# ------------------------------------------------------------------------------
# Clock port transitions
# ------------------------------------------------------------------------------

# 20 to 80 % edges in ns of the dividers with the lane's loads and the routed
# ports' own (flow/clock_transition.py), at the project's transistor corners
array set clock_edge {
  slow,ck_par     {0.278 0.272}
  slow,ck_word    {0.266 0.253}
  typical,ck_par  {0.199 0.190}
  typical,ck_word {0.188 0.173}
  fast,ck_par     {0.142 0.143}
  fast,ck_word    {0.131 0.128}
}

# Sign-off timing loads one Liberty corner and names it in FLOW_CORNER. The flow
# repairs both corners in one session, so there max paths take the slower slow
# edge and min paths the faster fast edge. Four different values on one port
# vanish from OpenSTA's write_sdc, through which the flow hands the SDC on.
if {[info exists ::env(FLOW_CORNER)]} {
  foreach port {ck_par ck_word} {
    lassign $clock_edge($::env(FLOW_CORNER),$port) rise fall
    set_input_transition -rise $rise [get_ports $port]
    set_input_transition -fall $fall [get_ports $port]
  }
} else {
  foreach port {ck_par ck_word} {
    set_input_transition -max [tcl::mathfunc::max {*}$clock_edge(slow,$port)] [get_ports $port]
    set_input_transition -min [tcl::mathfunc::min {*}$clock_edge(fast,$port)] [get_ports $port]
  }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set word_inputs [get_ports {reg_address* reg_write_data* reg_write user_word* rx_word*}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $word_inputs
set_input_delay -clock ck_word -max 4.0 $word_inputs
set_input_delay -clock ck_word -min 0.4 $word_inputs

set_load 0.02 [get_ports reg_read_data*]
set_output_delay -clock ck_word -max 4.0 [get_ports reg_read_data*]
set_output_delay -clock ck_word -min 0.0 [get_ports reg_read_data*]

# The first 16:8 stage closes its latches on the falling edge of ck_par
set_load 0.01 [get_ports {d[*]}]
set_output_delay -clock ck_par -clock_fall -max 0.3  [get_ports {d[*]}]
set_output_delay -clock ck_par -clock_fall -min -0.1 [get_ports {d[*]}]

# ------------------------------------------------------------------------------
# Static and asynchronous paths
# ------------------------------------------------------------------------------

# Codes move only between training steps, each followed by a settling wait
set static_outputs [get_ports {dcc* swap cmp_clk pe_cur* early* late* pd}]
set_load 0.01 $static_outputs
set_false_path -to $static_outputs

# cmp_out and rst_n enter through synchronisers
set_false_path -from [get_ports cmp_out]
set_false_path -from [get_ports rst_n]
