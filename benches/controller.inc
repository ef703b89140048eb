* ------------------------------------------------------------------------------
* controller.inc  co-simulated controller with its bridges
* ------------------------------------------------------------------------------
* The deck must define .param vdd. Digital thresholds and output swing follow it.

.subckt controller CLK RST_N PROG0 PROG1 DOUT0 DOUT1 DOUT2 DOUT3 DONE
+ ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 RD WR FIRST
+ M_REQ M_WE M_ADDR0 M_ADDR1 M_ADDR2 M_ADDR3 M_ADDR4 M_ADDR5
+ M_WDATA0 M_WDATA1 M_WDATA2 M_WDATA3 M_READY M_RVALID
+ M_RDATA0 M_RDATA1 M_RDATA2 M_RDATA3 M_WFAIL M_WCYCLES0 M_WCYCLES1 M_WCYCLES2
+ M_FINISHED VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

a_inputs [CLK RST_N DOUT0 DOUT1 DOUT2 DOUT3 DONE PROG0 PROG1]
+ [d_clk d_rst_n d_dout0 d_dout1 d_dout2 d_dout3 d_done d_prog0 d_prog1] input_bridge

.model input_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01}
+ rise_delay=50p fall_delay=50p)

* ------------------------------------------------------------------------------
* Controller and request driver
* ------------------------------------------------------------------------------
* d_cosim maps the first node of each list to the most significant bit of the
* Verilog vector, so both lists run from the top bit down.

a_cosim [d_prog1 d_prog0 d_done d_dout3 d_dout2 d_dout1 d_dout0 d_rst_n d_clk]
+ [d_finished d_wcycles2 d_wcycles1 d_wcycles0 d_wfail
+  d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_rvalid d_ready
+  d_wdata3 d_wdata2 d_wdata1 d_wdata0
+  d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_we d_req
+  d_first d_wr d_rd d_din3 d_din2 d_din1 d_din0
+  d_wsel3 d_wsel2 d_wsel1 d_wsel0 d_row3 d_row2 d_row1 d_row0] sram256_cosim

.model sram256_cosim d_cosim simulation="$ROOT/build/cosim/sram256_cosim.so" delay={cosim_delay}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The delays add up to about 0.3 ns from CLK to the macro pins (50 ps input
* bridge, 200 ps d_cosim, half of the 100 ps output ramp). The input bridge
* switches at the first timepoint past the threshold, so a coarse timestep at
* the clock edge adds to this.

a_macro [d_row0 d_row1 d_row2 d_row3 d_wsel0 d_wsel1 d_wsel2 d_wsel3
+ d_din0 d_din1 d_din2 d_din3 d_rd d_wr d_first]
+ [ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 RD WR FIRST]
+ output_bridge

a_monitors [d_req d_we d_addr0 d_addr1 d_addr2 d_addr3 d_addr4 d_addr5
+ d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_ready d_rvalid
+ d_rdata0 d_rdata1 d_rdata2 d_rdata3 d_wfail d_wcycles0 d_wcycles1 d_wcycles2
+ d_finished]
+ [M_REQ M_WE M_ADDR0 M_ADDR1 M_ADDR2 M_ADDR3 M_ADDR4 M_ADDR5
+ M_WDATA0 M_WDATA1 M_WDATA2 M_WDATA3 M_READY M_RVALID
+ M_RDATA0 M_RDATA1 M_RDATA2 M_RDATA3 M_WFAIL M_WCYCLES0 M_WCYCLES1 M_WCYCLES2
+ M_FINISHED] output_bridge

.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends controller
