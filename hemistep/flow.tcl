# Routed hs_logic at one Liberty corner, for hemistep.flow
# FLOW_ODB, FLOW_SPEF, FLOW_SDC and FLOW_LIBERTY name the files, FLOW_ROLE is timing or load.

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation
set_cmd_units -capacitance fF -time ns

# Load of CKG at our pin
if { $::env(FLOW_ROLE) == "load" } {
  report_net -digits 4 {in[0]}
  exit
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure { name seconds } {
  puts [format "flow: %s %.6e" $name $seconds]
}

figure setup_slack_s [sta::worst_slack_cmd max]
figure hold_slack_s [sta::worst_slack_cmd min]

# Latest arrival of CODE and RAW, earliest rise of DONE and RAW_VALID
proc arrival { ports delay option } {
  set found {}
  foreach port $ports {
    foreach path [find_timing_paths $option [get_ports $port] -path_delay $delay] {
      lappend found [$path data_arrival_time]
    }
  }
  if { [llength $found] != [llength $ports] } {
    error "no $delay path to each of $ports"
  }
  return [expr { $delay == "max" ? [tcl::mathfunc::max {*}$found] : [tcl::mathfunc::min {*}$found] }]
}

figure code_latest_s [arrival {out[7] out[8] out[9] out[10] out[11] out[12] out[13] out[14]} max -to]
figure raw_latest_s [arrival {out[4] out[5] out[6]} max -to]
figure done_rise_earliest_s [arrival {out[2]} min -rise_to]
figure raw_valid_rise_earliest_s [arrival {out[3]} min -rise_to]
