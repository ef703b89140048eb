model macro write: first write cycle of one cell in the whole macro
*------------------------------------------------------------------------------
* macro_write.sp  nominal first-cycle write of the model bench
*------------------------------------------------------------------------------
* The model bench puts the corner's header, the netlist, the macro top's
* subcircuit and the array's initial conditions (every cell at Q = 0) after
* the title line. One write cycle: word 1 of row 5 is written with 1111,
* FIRST high, so WWL5 gives the short pulse at VWWL_LOW. The bench measures
* the cell of bit 0, column 1.

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk_source 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
RCLK   clk_source clk 200

* controller side, settled 0.3 ns after CLK rise
VHIGH  high_source 0 PWL(0 0 10.3n 0 10.4n {vdd})
RRD    high_source rd    1k
RWR    high_source wr    1k
RFIRST high_source first 1k
RROW0  high_source row0  1k
RROW2  high_source row2  1k
RWSEL1 high_source wsel1 1k
RDIN0  high_source din0  1k
RDIN1  high_source din1  1k
RDIN2  high_source din2  1k
RDIN3  high_source din3  1k
RLOW   0 low 1k

XDUT   clk rd wr first row0 low row2 low low wsel1 low low din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 done vdd vwwl_low 0 sram256

* controller input pins
XPIN0  dout0 0 cparasitic c=5f
XPIN1  dout1 0 cparasitic c=5f
XPIN2  dout2 0 cparasitic c=5f
XPIN3  dout3 0 cparasitic c=5f
XPIND  done  0 cparasitic c=5f

.options acct klu method=gear
.tran 0.1n 30n
.end
