read: read access of rows 5 and 6, word line to sense output
*------------------------------------------------------------------------------
* read.sp  read access from RWL rise to the sense inverter
*------------------------------------------------------------------------------
* Every cell holds 0, so all 16 read bit lines discharge on each read and
* every column's sense output rises. Row 5 is read at the first and third
* clock edges, row 6 at the second.

.include ../cells/sram256.spice
.include ic_zero.inc

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk_source 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
RCLK   clk_source clk 200

* controller side, settled 0.3 ns after each CLK rise
VRD    rd_source   0 PWL(0 0 10.3n 0 10.4n {vdd})
VROW0  row0_source 0 PWL(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0 50.3n 0 50.4n {vdd})
VROW1  row1_source 0 PWL(0 0 30.3n 0 30.4n {vdd} 50.3n {vdd} 50.4n 0)
VROW2  row2_source 0 PWL(0 0 10.3n 0 10.4n {vdd})
VWSEL  wsel_source 0 PWL(0 0 10.3n 0 10.4n {vdd})
RRD    rd_source   rd   1k
RROW0  row0_source row0 1k
RROW1  row1_source row1 1k
RROW2  row2_source row2 1k
RWSEL0 wsel_source wsel0 1k
RLOW   0 low 1k

XDUT   clk rd low low row0 row1 row2 low wsel0 low low low low low low low
+ dout0 dout1 dout2 dout3 done vdd vwwl_low 0 sram256

* controller input pins
XPIN0  dout0 0 cparasitic c=5f
XPIN1  dout1 0 cparasitic c=5f
XPIN2  dout2 0 cparasitic c=5f
XPIN3  dout3 0 cparasitic c=5f
XPIND  done  0 cparasitic c=5f

.options acct klu method=gear
.tran 0.1n 70n

.control
save clk xdut.re xdut.rwl5 xdut.rwl6 dout0 dout1 dout2 dout3 xdut.xcolumns.xcol0_xread_so xdut.xcolumns.xcol1_xread_so xdut.xcolumns.xcol2_xread_so xdut.xcolumns.xcol3_xread_so xdut.xcolumns.xcol4_xread_so xdut.xcolumns.xcol5_xread_so xdut.xcolumns.xcol6_xread_so xdut.xcolumns.xcol7_xread_so xdut.xcolumns.xcol8_xread_so xdut.xcolumns.xcol9_xread_so xdut.xcolumns.xcol10_xread_so xdut.xcolumns.xcol11_xread_so xdut.xcolumns.xcol12_xread_so xdut.xcolumns.xcol13_xread_so xdut.xcolumns.xcol14_xread_so xdut.xcolumns.xcol15_xread_so
run
rusage time tranpoints
set filetype=binary
write read.raw
.endc
.end
