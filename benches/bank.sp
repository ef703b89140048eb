bank: every macro of the 1-kbit bank written and read back, then alternating in macro 3
*------------------------------------------------------------------------------
* bank.sp  four extracted macros behind the co-simulated bank controller
*------------------------------------------------------------------------------
* The program (benches/cosim/bank_programs/bank.txt) takes its first request
* at 3.5 periods. The write to macro 0 gets a starved first pulse and must be
* finished by a VDD pulse. Macros 0 and 1 are read straight after a write to
* another macro. From 13.5 to 19.5 periods macro 3 alternates two writes and
* two reads, and each macro's supply power is averaged over that stretch.

.param period=20n
.param cosim_delay=200p

* power window, 13.5 to 19.5 periods, handed to .control as vectors
.csparam power_from={13.5*period}
.csparam power_to={19.5*period}

.include ../cells/sram1k.spice
.include bank_controller.inc
.include bank_ic.inc

* supply of the controller and the clock
VDD    vdd   0 {vdd}
VCLK   clk_source 0 PULSE(0 {vdd} {period/2} 0.1n 0.1n {period/2-0.1n} {period})
RCLK   clk_source clk 200
VRESET rst_n 0 PWL(0 0 {1.25*period} 0 {1.25*period+0.1n} {vdd})

* program 0
VPROG0 prog0 0 0
VPROG1 prog1 0 0

* one supply source a macro, so that each macro's power is read on its own
VDD0   vdd0  0 {vdd}
VDD1   vdd1  0 {vdd}
VDD2   vdd2  0 {vdd}
VDD3   vdd3  0 {vdd}

* underdrive rails with the starved first pulse of the write taken at 3.5 periods
VWL0   vwwl_low0 0 PWL(0 {vwwl_low} {3.6*period} {vwwl_low} {3.6*period+1n} 0.2
+ {4.4*period} 0.2 {4.4*period+1n} {vwwl_low})
VWL1   vwwl_low1 0 PWL(0 {vwwl_low} {3.6*period} {vwwl_low} {3.6*period+1n} 0.2
+ {4.4*period} 0.2 {4.4*period+1n} {vwwl_low})
VWL2   vwwl_low2 0 PWL(0 {vwwl_low} {3.6*period} {vwwl_low} {3.6*period+1n} 0.2
+ {4.4*period} 0.2 {4.4*period+1n} {vwwl_low})
VWL3   vwwl_low3 0 PWL(0 {vwwl_low} {3.6*period} {vwwl_low} {3.6*period+1n} 0.2
+ {4.4*period} 0.2 {4.4*period+1n} {vwwl_low})

* controller, outputs settle about 0.3 ns after CLK rise
XCTRL  clk rst_n prog0 prog1
+ dout0_0 dout0_1 dout0_2 dout0_3 dout1_0 dout1_1 dout1_2 dout1_3
+ dout2_0 dout2_1 dout2_2 dout2_3 dout3_0 dout3_1 dout3_2 dout3_3
+ done0 done1 done2 done3
+ c_row0 c_row1 c_row2 c_row3 c_wsel0 c_wsel1 c_wsel2 c_wsel3 c_din0 c_din1 c_din2 c_din3
+ c_rd0 c_rd1 c_rd2 c_rd3 c_wr0 c_wr1 c_wr2 c_wr3 c_first
+ m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_addr6 m_addr7
+ m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3
+ m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished vdd 0 bank_controller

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
RRD0    c_rd0    rd0    1k
RRD1    c_rd1    rd1    1k
RRD2    c_rd2    rd2    1k
RRD3    c_rd3    rd3    1k
RWR0    c_wr0    wr0    1k
RWR1    c_wr1    wr1    1k
RWR2    c_wr2    wr2    1k
RWR3    c_wr3    wr3    1k
RFIRST  c_first  first  1k

* bank
XBANK  clk rd0 rd1 rd2 rd3 wr0 wr1 wr2 wr3 first row0 row1 row2 row3
+ wsel0 wsel1 wsel2 wsel3 din0 din1 din2 din3
+ dout0_0 dout0_1 dout0_2 dout0_3 dout1_0 dout1_1 dout1_2 dout1_3
+ dout2_0 dout2_1 dout2_2 dout2_3 dout3_0 dout3_1 dout3_2 dout3_3
+ done0 done1 done2 done3 vdd0 vdd1 vdd2 vdd3
+ vwwl_low0 vwwl_low1 vwwl_low2 vwwl_low3 0 sram1k

* controller input pins and their wire
XPD00  dout0_0 0 cparasitic c=5f
XPD01  dout0_1 0 cparasitic c=5f
XPD02  dout0_2 0 cparasitic c=5f
XPD03  dout0_3 0 cparasitic c=5f
XPD10  dout1_0 0 cparasitic c=5f
XPD11  dout1_1 0 cparasitic c=5f
XPD12  dout1_2 0 cparasitic c=5f
XPD13  dout1_3 0 cparasitic c=5f
XPD20  dout2_0 0 cparasitic c=5f
XPD21  dout2_1 0 cparasitic c=5f
XPD22  dout2_2 0 cparasitic c=5f
XPD23  dout2_3 0 cparasitic c=5f
XPD30  dout3_0 0 cparasitic c=5f
XPD31  dout3_1 0 cparasitic c=5f
XPD32  dout3_2 0 cparasitic c=5f
XPD33  dout3_3 0 cparasitic c=5f
XPDN0  done0   0 cparasitic c=5f
XPDN1  done1   0 cparasitic c=5f
XPDN2  done2   0 cparasitic c=5f
XPDN3  done3   0 cparasitic c=5f

* The pattern deck's tolerances (rshunt, xtrtol = 7, the step capped at the
* print step). The operating point of several extracted macros stalls in gmin
* stepping, so the run starts from the arrays' initial conditions, the stored
* data as given and every other node at 0 V, and the first request comes
* after three periods of settling.
.options acct klu method=gear rshunt=1e12 xtrtol=7
.tran {period/200} {20*period} 0 {period/200} uic

.control
save clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_addr6 m_addr7
+ m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3
+ m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished
+ rd0 rd1 rd2 rd3 wr0 wr1 wr2 wr3
+ dout0_0 dout0_1 dout0_2 dout0_3 dout1_0 dout1_1 dout1_2 dout1_3
+ dout2_0 dout2_1 dout2_2 dout2_3 dout3_0 dout3_1 dout3_2 dout3_3
+ done0 done1 done2 done3 xbank.xm0.wwl5 xbank.xm0.wen vwwl_low0 vdd
+ i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vwl0) i(vwl1) i(vwl2) i(vwl3)
run
rusage time tranpoints

* supply power of each macro while macro 3 alternates writes and reads
meas tran vdd0_current avg i(vdd0) from=$&power_from to=$&power_to
meas tran vdd1_current avg i(vdd1) from=$&power_from to=$&power_to
meas tran vdd2_current avg i(vdd2) from=$&power_from to=$&power_to
meas tran vdd3_current avg i(vdd3) from=$&power_from to=$&power_to
meas tran vwl0_current avg i(vwl0) from=$&power_from to=$&power_to
meas tran vwl1_current avg i(vwl1) from=$&power_from to=$&power_to
meas tran vwl2_current avg i(vwl2) from=$&power_from to=$&power_to
meas tran vwl3_current avg i(vwl3) from=$&power_from to=$&power_to
let supply = vecmax(v(vdd))
let rail = vecmax(v(vwwl_low0))
let macro0_uw = -(vdd0_current * supply + vwl0_current * rail) * 1e6
let macro1_uw = -(vdd1_current * supply + vwl1_current * rail) * 1e6
let macro2_uw = -(vdd2_current * supply + vwl2_current * rail) * 1e6
let macro3_uw = -(vdd3_current * supply + vwl3_current * rail) * 1e6
let idle_uw = macro0_uw + macro1_uw + macro2_uw
let bank_uw = idle_uw + macro3_uw
print macro0_uw macro1_uw macro2_uw macro3_uw idle_uw bank_uw
set filetype=binary
write bank.raw
.endc
.end
