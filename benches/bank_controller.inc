* ------------------------------------------------------------------------------
* bank_controller.inc  co-simulated bank controller with its bridges
* ------------------------------------------------------------------------------
* The deck must define .param vdd and cosim_delay. Digital thresholds and
* output swing follow vdd.

.subckt bank_controller CLK RST_N PROG0 PROG1
+ DOUT0_0 DOUT0_1 DOUT0_2 DOUT0_3 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3
+ DOUT2_0 DOUT2_1 DOUT2_2 DOUT2_3 DOUT3_0 DOUT3_1 DOUT3_2 DOUT3_3
+ DONE0 DONE1 DONE2 DONE3
+ ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3
+ RD0 RD1 RD2 RD3 WR0 WR1 WR2 WR3 FIRST
+ M_REQ M_WE M_ADDR0 M_ADDR1 M_ADDR2 M_ADDR3 M_ADDR4 M_ADDR5 M_ADDR6 M_ADDR7
+ M_WDATA0 M_WDATA1 M_WDATA2 M_WDATA3 M_READY M_RVALID
+ M_RDATA0 M_RDATA1 M_RDATA2 M_RDATA3 M_WFAIL M_WCYCLES0 M_WCYCLES1 M_WCYCLES2
+ M_FINISHED VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

a_inputs [CLK RST_N PROG0 PROG1 DONE0 DONE1 DONE2 DONE3
+ DOUT0_0 DOUT0_1 DOUT0_2 DOUT0_3 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3
+ DOUT2_0 DOUT2_1 DOUT2_2 DOUT2_3 DOUT3_0 DOUT3_1 DOUT3_2 DOUT3_3]
+ [d_clk d_rst_n d_prog0 d_prog1 d_done0 d_done1 d_done2 d_done3
+ d_dout0_0 d_dout0_1 d_dout0_2 d_dout0_3 d_dout1_0 d_dout1_1 d_dout1_2 d_dout1_3
+ d_dout2_0 d_dout2_1 d_dout2_2 d_dout2_3 d_dout3_0 d_dout3_1 d_dout3_2 d_dout3_3] input_bridge

.model input_bridge adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01}
+ rise_delay=50p fall_delay=50p)

* ------------------------------------------------------------------------------
* Controller and request driver
* ------------------------------------------------------------------------------
* d_cosim maps the first node of each list to the most significant bit of the
* Verilog vector, so both lists run from the top bit down.

a_cosim [d_prog1 d_prog0 d_done3 d_done2 d_done1 d_done0
+  d_dout3_3 d_dout3_2 d_dout3_1 d_dout3_0 d_dout2_3 d_dout2_2 d_dout2_1 d_dout2_0
+  d_dout1_3 d_dout1_2 d_dout1_1 d_dout1_0 d_dout0_3 d_dout0_2 d_dout0_1 d_dout0_0 d_rst_n d_clk]
+ [d_finished d_wcycles2 d_wcycles1 d_wcycles0 d_wfail
+  d_rdata3 d_rdata2 d_rdata1 d_rdata0 d_rvalid d_ready
+  d_wdata3 d_wdata2 d_wdata1 d_wdata0
+  d_addr7 d_addr6 d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_we d_req
+  d_first d_wr3 d_wr2 d_wr1 d_wr0 d_rd3 d_rd2 d_rd1 d_rd0 d_din3 d_din2 d_din1 d_din0
+  d_wsel3 d_wsel2 d_wsel1 d_wsel0 d_row3 d_row2 d_row1 d_row0] sram1k_cosim

.model sram1k_cosim d_cosim simulation="$ROOT/build/cosim/sram1k_cosim.so" delay={cosim_delay}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

a_macro [d_row0 d_row1 d_row2 d_row3 d_wsel0 d_wsel1 d_wsel2 d_wsel3
+ d_din0 d_din1 d_din2 d_din3 d_rd0 d_rd1 d_rd2 d_rd3 d_wr0 d_wr1 d_wr2 d_wr3 d_first]
+ [ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3
+ RD0 RD1 RD2 RD3 WR0 WR1 WR2 WR3 FIRST] output_bridge

a_monitors [d_req d_we d_addr0 d_addr1 d_addr2 d_addr3 d_addr4 d_addr5 d_addr6 d_addr7
+ d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_ready d_rvalid
+ d_rdata0 d_rdata1 d_rdata2 d_rdata3 d_wfail d_wcycles0 d_wcycles1 d_wcycles2
+ d_finished]
+ [M_REQ M_WE M_ADDR0 M_ADDR1 M_ADDR2 M_ADDR3 M_ADDR4 M_ADDR5 M_ADDR6 M_ADDR7
+ M_WDATA0 M_WDATA1 M_WDATA2 M_WDATA3 M_READY M_RVALID
+ M_RDATA0 M_RDATA1 M_RDATA2 M_RDATA3 M_WFAIL M_WCYCLES0 M_WCYCLES1 M_WCYCLES2
+ M_FINISHED] output_bridge

.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

.ends bank_controller
