# ------------------------------------------------------------------------------
# constraint.sdc  timing constraints of the sram_ctrl controller
# ------------------------------------------------------------------------------
# The kit's Liberty corners (slow 1.08 V and 125 C, fast 1.32 V and -40 C)
# lie above the macro's supply of 0.86 to 0.95 V, so these constraints show
# the controller's timing at the kit's corners only. The macro's own corners
# are covered by the co-simulated benches in ngspice.

current_design sram_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Macro window
# ------------------------------------------------------------------------------
# The input pair at the macro's CLK pin and the output hold are kept in one
# file, flow/macro_window.toml, which the datasheet reads too. The flow passes
# its path in MACRO_WINDOW, because the stock flow reads a copy of this file
# from its results folder.

proc read_macro_window {path} {
  set window  [dict create]
  set section ""
  set stream  [open $path]
  set lines   [split [read $stream] "\n"]
  close $stream
  foreach line $lines {
    if {[regexp {^\s*(\w+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
      dict set window $section$key $value
      continue
    }
    regsub {#.*$} $line "" line
    set line [string trim $line]
    if {$line eq ""} {
      continue
    }
    if {[regexp {^\[([\w.]+)\]$} $line -> name]} {
      set section "$name."
    } elseif {[regexp {^(\w+)\s*=\s*([-+]?[0-9.]+([eE][-+]?[0-9]+)?)$} $line -> key value]} {
      dict set window $section$key $value
    } else {
      error "macro window $path: unparsed line '$line'"
    }
  }
  return $window
}

proc macro_window_value {window key} {
  if {![dict exists $window $key]} {
    error "macro window: no $key"
  }
  return [dict get $window $key]
}

if {![info exists ::env(MACRO_WINDOW)]} {
  error "MACRO_WINDOW is not set, so the macro's window is unknown"
}
set macro_window [read_macro_window $::env(MACRO_WINDOW)]

# ------------------------------------------------------------------------------
# Macro-side outputs
# ------------------------------------------------------------------------------
# Every macro input must settle inside the pair of its corner, clock tree
# included. The window is judged one kit corner at a time with window_corner
# set to slow or fast, each taking the pair of the macro corner that the
# window file gives it. A flow that loads both kit corners in one session
# leaves window_corner unset and gets the fast one's pair at both.

if {[info exists ::window_corner] && $::window_corner eq "slow"} {
  set kit_corner slow
} else {
  set kit_corner fast
}
set macro_corner [macro_window_value $macro_window flow.$kit_corner.window]
set setup_ns     [macro_window_value $macro_window corner.$macro_corner.setup_ns]
set hold_ns      [macro_window_value $macro_window corner.$macro_corner.hold_ns]

# A bank drives ROW, WSEL, DIN and FIRST to every macro, and RD and WR of each
# macro to that macro alone.
if {[info exists ::env(MACRO_BANKS)]} {
  set banks $::env(MACRO_BANKS)
} else {
  set banks 1
}
set input_pf [expr {[macro_window_value $macro_window input.load_ff] / 1000.0}]

set shared_outputs [get_ports {row[*] wsel[*] din[*] first}]
set select_outputs [get_ports -regexp {(rd|wr)(\[[0-9]+\])?}]
set macro_outputs  [concat $shared_outputs $select_outputs]

set_output_delay -clock clk -max [expr {$clk_period + $setup_ns}] $macro_outputs
set_output_delay -clock clk -min [expr {-$hold_ns}]               $macro_outputs
set_load [expr {$banks * $input_pf}] $shared_outputs
set_load $input_pf                   $select_outputs

# ------------------------------------------------------------------------------
# Macro-side inputs
# ------------------------------------------------------------------------------
# DOUT and DONE are valid from CLK fall and keep the last cycle's values for
# the output hold after CLK rise.

set macro_inputs [concat [get_ports {dout[*]}] [get_ports -regexp {done(\[[0-9]+\])?}]]

set_input_delay -clock clk -max [macro_window_value $macro_window output.valid_ns] $macro_inputs
set_input_delay -clock clk -min [macro_window_value $macro_window output.hold_ns]  $macro_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $macro_inputs

# ------------------------------------------------------------------------------
# System side
# ------------------------------------------------------------------------------

set system_inputs  [get_ports {rst_n req we addr[*] wdata[*]}]
set system_outputs [get_ports {ready rdata[*] rvalid wfail wcycles[*]}]

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $system_inputs
set_input_delay  -clock clk -min 0.0                        $system_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $system_outputs
set_output_delay -clock clk -min 0.0                        $system_outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $system_inputs
set_load 0.010 $system_outputs
