# Routed logic timing and power
set results $env(FLOW_RESULTS)
set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# one corner at a time, as sign-off reads it
proc load_corner {library} {
  global results
  read_liberty $library
  read_verilog $results/6_final.v
  link_design huiband_logic
  read_spef $results/6_final.spef
  read_sdc $::env(HUIBAND_ROOT)/flow/constraint.sdc
  set_propagated_clock [all_clocks]
}

# slack with the SDC's 5 % derate
foreach {corner library} [list slow $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib \
                               fast $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib] {
  sta::clear_sta
  load_corner $library
  puts "setup_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
  puts "hold_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
}

# power at full-scale spike rates: 15 kHz in range A and 60 kHz in range B, against a 64 kHz clock
sta::clear_sta
load_corner $libraries/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach {band level spikes} {a 0 15e3 b 1 60e3} {
  set_case_analysis $level [get_ports range_b]
  create_clock -name spike -period [expr {1e9 / $spikes}] [get_ports spike]
  set_power_activity -input_ports [get_ports {rst_n}] -activity 0 -duty 1.0
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  puts "logic $band: internal [format %.3g $internal] W, switching [format %.3g $switching] W, leakage [format %.3g $leakage] W"
  puts "logic_${band}_nw = [format %.3f [expr {$total * 1e9}]]"
}
