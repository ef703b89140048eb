row_decoder_delay: row address to row select of the decoder, worst transition
*------------------------------------------------------------------------------
* row_decoder_delay.sp  address-to-select delay of the row decoder
*------------------------------------------------------------------------------
* Gives the decoder term of the slow-corner output bound in constraint.sdc.
* The address changes every 5 ns, each changing bit on a 100 ps ramp behind
* the 1 kohm source impedance of the macro benches. Each delay runs from the
* ramp's midpoint at the source to the 50% crossing of the new select rising
* or the old one falling. RE is held low, so no read word line rises.

.include ../cells/row_decoder.spice
.include ../cells/wwl_driver.spice

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VLOW   low      0 0

* addresses 0, 15, 0, 5, 10, 5, 4, 12 from 5 ns on
VROW0  row0_source 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0)
VROW1  row1_source 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 19.95n 0 20.05n {vdd}
+ 24.95n {vdd} 25.05n 0)
VROW2  row2_source 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+ 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd})
VROW3  row3_source 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 19.95n 0 20.05n {vdd}
+ 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd})
RROW0  row0_source row0 1k
RROW1  row1_source row1 1k
RROW2  row2_source row2 1k
RROW3  row3_source row3 1k

XDEC   row0 row1 row2 row3 low
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vdd 0 row_decoder

* next stage, each select loads its own word-line driver latch
XWWL0   sel0  low low wwl0  vdd vwwl_low 0 wwl_driver
XWWL1   sel1  low low wwl1  vdd vwwl_low 0 wwl_driver
XWWL2   sel2  low low wwl2  vdd vwwl_low 0 wwl_driver
XWWL3   sel3  low low wwl3  vdd vwwl_low 0 wwl_driver
XWWL4   sel4  low low wwl4  vdd vwwl_low 0 wwl_driver
XWWL5   sel5  low low wwl5  vdd vwwl_low 0 wwl_driver
XWWL6   sel6  low low wwl6  vdd vwwl_low 0 wwl_driver
XWWL7   sel7  low low wwl7  vdd vwwl_low 0 wwl_driver
XWWL8   sel8  low low wwl8  vdd vwwl_low 0 wwl_driver
XWWL9   sel9  low low wwl9  vdd vwwl_low 0 wwl_driver
XWWL10  sel10 low low wwl10 vdd vwwl_low 0 wwl_driver
XWWL11  sel11 low low wwl11 vdd vwwl_low 0 wwl_driver
XWWL12  sel12 low low wwl12 vdd vwwl_low 0 wwl_driver
XWWL13  sel13 low low wwl13 vdd vwwl_low 0 wwl_driver
XWWL14  sel14 low low wwl14 vdd vwwl_low 0 wwl_driver
XWWL15  sel15 low low wwl15 vdd vwwl_low 0 wwl_driver

* address pins, and the drawn array's wiring on four read word lines
XPINA0  row0 0 cparasitic c=5f
XPINA1  row1 0 cparasitic c=5f
XPINA2  row2 0 cparasitic c=5f
XPINA3  row3 0 cparasitic c=5f
XRWL0   rwl0 0 cparasitic c=17f
XRWL5   rwl5 0 cparasitic c=17f
XRWL10  rwl10 0 cparasitic c=17f
XRWL15  rwl15 0 cparasitic c=17f

.options acct klu method=gear
.tran 10p 40n

* transitions 0-15, 15-0, 0-5, 5-10, 10-5, 5-4, 4-12
.meas tran up15    TRIG AT=5n  TARG v(sel15) VAL={vdd/2} RISE=1
.meas tran down0   TRIG AT=5n  TARG v(sel0)  VAL={vdd/2} FALL=1
.meas tran up0     TRIG AT=10n TARG v(sel0)  VAL={vdd/2} RISE=1
.meas tran down15  TRIG AT=10n TARG v(sel15) VAL={vdd/2} FALL=1
.meas tran up5     TRIG AT=15n TARG v(sel5)  VAL={vdd/2} RISE=1
.meas tran down0b  TRIG AT=15n TARG v(sel0)  VAL={vdd/2} FALL=2
.meas tran up10    TRIG AT=20n TARG v(sel10) VAL={vdd/2} RISE=1
.meas tran down5   TRIG AT=20n TARG v(sel5)  VAL={vdd/2} FALL=1
.meas tran up5b    TRIG AT=25n TARG v(sel5)  VAL={vdd/2} RISE=2
.meas tran down10  TRIG AT=25n TARG v(sel10) VAL={vdd/2} FALL=1
.meas tran up4     TRIG AT=30n TARG v(sel4)  VAL={vdd/2} RISE=1
.meas tran down5b  TRIG AT=30n TARG v(sel5)  VAL={vdd/2} FALL=2
.meas tran up12    TRIG AT=35n TARG v(sel12) VAL={vdd/2} RISE=1
.meas tran down4   TRIG AT=35n TARG v(sel4)  VAL={vdd/2} FALL=1


.meas tran select_rise_ns param='1e9*max(max(max(up15, up0), max(up5, up10)), max(max(up5b, up4), up12))'
.meas tran select_fall_ns param='1e9*max(max(max(down0, down15), max(down0b, down5)), max(max(down10, down5b), down4))'
.meas tran select_ns      param='max(select_rise_ns, select_fall_ns)'

.save row0 row1 row2 row3 sel0 sel4 sel5 sel10 sel12 sel15
.end
