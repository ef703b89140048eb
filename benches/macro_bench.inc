*------------------------------------------------------------------------------
* macro_bench.inc  macro and controller behind the bench's source impedance
*------------------------------------------------------------------------------
* The including deck sets .param period, the sources prog0, prog1 and
* vwwl_low, the initial state of the array and the analysis.

.include ../cells/sram256.spice
.include controller.inc

* supply and clock
VDD    vdd   0 {vdd}
VCLK   clk_source 0 PULSE(0 {vdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})
RCLK   clk_source clk 200
VRESET rst_n 0 PWL(0 0 {1.25*period} 0 {1.25*period+0.1n} {vdd})

* controller, outputs settle about 0.3 ns after CLK rise
* A crossing run sets cosim_delay to move the controller's edges to the late
* end of the input window (0.8 ns after CLK).
.param cosim_delay=200p
XCTRL  clk rst_n prog0 prog1 dout0 dout1 dout2 dout3 done
+ c_row0 c_row1 c_row2 c_row3 c_wsel0 c_wsel1 c_wsel2 c_wsel3 c_din0 c_din1 c_din2 c_din3 c_rd c_wr c_first
+ m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3
+ m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished vdd 0 controller

* source impedance of the controller's output pads
RROW0   c_row0   row0   1k
RROW1   c_row1   row1   1k
RROW2   c_row2   row2   1k
RROW3   c_row3   row3   1k
RWSEL0  c_wsel0  wsel0  1k
RWSEL1  c_wsel1  wsel1  1k
RWSEL2  c_wsel2  wsel2  1k
RWSEL3  c_wsel3  wsel3  1k
RDIN0   c_din0   din0   1k
RDIN1   c_din1   din1   1k
RDIN2   c_din2   din2   1k
RDIN3   c_din3   din3   1k
RRD     c_rd     rd     1k
RWR     c_wr     wr     1k
RFIRST  c_first  first  1k

* macro
XDUT   clk rd wr first row0 row1 row2 row3 wsel0 wsel1 wsel2 wsel3
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 done vdd vwwl_low 0 sram256

* controller input pins and their wire
XPINDOUT0  dout0  0 cparasitic c=5f
XPINDOUT1  dout1  0 cparasitic c=5f
XPINDOUT2  dout2  0 cparasitic c=5f
XPINDOUT3  dout3  0 cparasitic c=5f
XPINDONE   done   0 cparasitic c=5f
