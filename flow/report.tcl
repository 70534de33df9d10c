# Sign-off figures of the routed listra_logic at the slow and fast corners
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb

# The capture part drops the taps' false path, so that their paths can be
# reported. It runs in an openroad of its own.
set capture [expr {$::env(REPORT_PART) eq "capture"}]
if {$capture} {
  rename set_false_path ""
  proc set_false_path {args} {}
}
read_sdc $::env(FLOW_WORK)/constraint.sdc
set_propagated_clock [all_clocks]
source $platform/setRC.tcl
extract_parasitics -ext_model_file $::env(RCX_RULES)

# Slack and antennas
if {!$capture} {
  foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
      set slack [sta::worst_slack_scene [sta::find_scene $corner] $delay]
      puts [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
    }
  }
  puts "antenna [check_antennas]"
  exit
}

# Capture skew: the taps are timed here from zero input delay, so each
# capture path shows the tap's arrival and the clock's arrival at the flop.
set_input_delay 0 -clock clk_ref [get_ports {start_tap stop_tap}]
foreach tap {start_tap stop_tap} {
  set prefix [string map {_tap _capture} $tap]
  foreach cell [get_cells "$prefix.seen*"] {
    set endpoint [get_pins [get_full_name $cell]/D]
    foreach corner {slow fast} {
      puts "capture_begin $tap [get_full_name $endpoint] $corner"
      report_checks -corner $corner -path_delay max -through [get_ports $tap] -to $endpoint \
        -unconstrained -format full
      puts "capture_end"
    }
  }
}
