# ------------------------------------------------------------------------------
# corner_timing.tcl  routed timing of sram_ctrl at one Liberty corner
# ------------------------------------------------------------------------------
# One corner is loaded at a time, so the SDC can give that corner its own
# bound on the macro-side outputs.

set results $::env(FLOW_RESULTS)
set ::window_corner $::env(FLOW_CORNER)
set ::clock_tree_built 1

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
read_spef    $results/6_final.spef

if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  puts "corner_timing: check_setup found problems"
  exit 1
}

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

set setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold_slack  [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]

# ------------------------------------------------------------------------------
# Macro-side output arrivals after the external CLK rise
# ------------------------------------------------------------------------------

set macro_outputs [concat [get_ports {row[*] wsel[*] din[*] first}] [get_ports -regexp {(rd|wr)(\[[0-9]+\])?}]]

foreach {delay label} {min arrival_min_ns max arrival_max_ns} {
  set path_ends [find_timing_paths -to $macro_outputs -path_delay $delay \
                   -group_path_count 100 -endpoint_path_count 1]
  set worst ""
  foreach path_end $path_ends {
    set arrival [sta::time_sta_ui [$path_end data_arrival_time]]
    if {$worst eq "" || ($delay eq "min" && $arrival < $worst) || ($delay eq "max" && $arrival > $worst)} {
      set worst $arrival
    }
  }
  if {$worst eq ""} {
    puts "corner_timing: no $delay path reaches a macro-side output"
    exit 1
  }
  puts [format "%s = %.4f" $label $worst]
  puts [format "%s_paths = %d" $label [llength $path_ends]]
}
puts "outputs = [llength $macro_outputs]"

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 5 -fields {slew cap} > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> $::env(FLOW_REPORT)
report_checks -to $macro_outputs -path_delay min_max -group_path_count 30 -format end >> $::env(FLOW_REPORT)
