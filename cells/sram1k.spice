*------------------------------------------------------------------------------
* sram1k.spice  1-kbit bank of four sram256 macros, wiring only
*------------------------------------------------------------------------------
.include sram256.spice

* Each macro's DOUT and DONE stay on pins of their own. An idle macro's
* latches keep driving their last values, so tied outputs would fight.
* Each macro's VDD and VWWL_LOW also have pins of their own, joined by the
* bank's supply strap, so a bench or a tester reads each macro's current
* from its own source.
.subckt sram1k CLK RD0 RD1 RD2 RD3 WR0 WR1 WR2 WR3 FIRST ROW0 ROW1 ROW2 ROW3
+ WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3
+ DOUT0_0 DOUT0_1 DOUT0_2 DOUT0_3 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3
+ DOUT2_0 DOUT2_1 DOUT2_2 DOUT2_3 DOUT3_0 DOUT3_1 DOUT3_2 DOUT3_3
+ DONE0 DONE1 DONE2 DONE3 VDD0 VDD1 VDD2 VDD3
+ VWWL_LOW0 VWWL_LOW1 VWWL_LOW2 VWWL_LOW3 VSS

* macros
XM0 CLK RD0 WR0 FIRST ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3
+ DIN0 DIN1 DIN2 DIN3 DOUT0_0 DOUT0_1 DOUT0_2 DOUT0_3 DONE0 VDD0 VWWL_LOW0 VSS sram256
XM1 CLK RD1 WR1 FIRST ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3
+ DIN0 DIN1 DIN2 DIN3 DOUT1_0 DOUT1_1 DOUT1_2 DOUT1_3 DONE1 VDD1 VWWL_LOW1 VSS sram256
XM2 CLK RD2 WR2 FIRST ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3
+ DIN0 DIN1 DIN2 DIN3 DOUT2_0 DOUT2_1 DOUT2_2 DOUT2_3 DONE2 VDD2 VWWL_LOW2 VSS sram256
XM3 CLK RD3 WR3 FIRST ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3
+ DIN0 DIN1 DIN2 DIN3 DOUT3_0 DOUT3_1 DOUT3_2 DOUT3_3 DONE3 VDD3 VWWL_LOW3 VSS sram256

.ends sram1k
