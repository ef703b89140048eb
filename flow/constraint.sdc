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
# Macro-side output window
# ------------------------------------------------------------------------------
# Every macro input must settle between 0.1 and 0.8 ns after the external CLK
# rise, clock tree included. A later ROW lets RE open the old row and write
# its read-out into the half-selected cells. The window is judged one corner
# at a time with window_corner set to fast or slow. A flow that loads both
# corners in one session leaves it unset and gets the fast bound at both.
#
# The slow-corner upper bound follows the macro's RE delay at ss_cold. The
# lesser of the two measured RE delays is taken:
#
#   RE rise after CLK, ss_cold, read bench                     4.05 ns
#   RE rise after CLK, ss_cold with best-case wiring, smoke    3.98 ns
#   row decoder, address to row select, ss_cold               -0.99 ns
#   margin of RE over the settled row select                  -0.50 ns
#   bound, 2.49 ns rounded down                                2.40 ns
#
# The decoder's delay is the worst of 14 row-select edges over 7 address
# changes (0.988 ns rising, address 0 to 15), from the schematic decoder
# behind the benches' 1 kohm source with each select loading its word-line
# driver. It was run once with signoff sim at ss_cold (flow/row_decoder_delay.sp,
# make decoder-delay).

set window_min_ns      0.1
set window_max_fast_ns 0.8
set window_max_slow_ns 2.4

if {[info exists ::window_corner] && $::window_corner eq "slow"} {
  set window_max_ns $window_max_slow_ns
} else {
  set window_max_ns $window_max_fast_ns
}

set macro_outputs [get_ports {row[*] wsel[*] din[*] rd wr first}]

set_output_delay -clock clk -max [expr {$clk_period - $window_max_ns}] $macro_outputs
set_output_delay -clock clk -min [expr {-$window_min_ns}]              $macro_outputs
set_load 0.010 $macro_outputs

# ------------------------------------------------------------------------------
# Macro-side inputs
# ------------------------------------------------------------------------------
# DOUT and DONE settle before CLK fall and are held until RE rises, at least
# 1.8 ns after CLK rise.

set macro_inputs [get_ports {dout[*] done}]

set_input_delay -clock clk -max [expr {$clk_period / 2.0}] $macro_inputs
set_input_delay -clock clk -min 1.8                        $macro_inputs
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
