columns: the column strip with every tile in place, far tile read and written
*------------------------------------------------------------------------------
* columns.sp  read and write edges at the far tile of the column strip
*------------------------------------------------------------------------------
* Every cell of the row holds 0. Cycle 1 (CLK rise at 10 ns) reads the row,
* so all 16 read bit lines fall and every RDATA falls from the 1 that it
* held. Cycle 2 (30 ns) writes 1 to word 3 (columns 3, 7, 11 and 15), so at
* CLK fall the selected columns' WBL rise and WBLB fall, while the other
* columns drive back their own 0. The timer feeds the rails at the column 0
* end, and tile 15 is measured as in the column bench.

.include ../cells/write_timer.spice
.include ../cells/wwl_driver.spice
.include ../cells/columns.spice
.include ../cells/bitcell_wired.spice
.include ../cells/gates.spice

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk_source 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
RCLK   clk_source clk 200

* controller side, settled 0.3 ns after each CLK rise
VWR    wr_source  0 PWL(0 0 30.3n 0 30.4n {vdd})
VDIN   din_source 0 PWL(0 0 30.3n 0 30.4n {vdd})
RWR    wr_source  wr   1k
RDIN   din_source din  1k
RHIGH  vdd high 1k
RLOW   0   low  1k

* timer, row driver and read word line buffer
XTIMER clk high wr high low re pre_b wdrv wen hi vdd 0 write_timer
XDRV   high wen hi wwl vdd vwwl_low 0 wwl_driver
XRG    high re rwlb vdd 0 nand2
XRD    rwlb rwl vdd 0 inv wn=0.6u wp=1.2u

* the row
XC0   wwl rwl wbl0 wblb0 rbl0 vdd 0 bitcell_wired
XC1   wwl rwl wbl1 wblb1 rbl1 vdd 0 bitcell_wired
XC2   wwl rwl wbl2 wblb2 rbl2 vdd 0 bitcell_wired
XC3   wwl rwl wbl3 wblb3 rbl3 vdd 0 bitcell_wired
XC4   wwl rwl wbl4 wblb4 rbl4 vdd 0 bitcell_wired
XC5   wwl rwl wbl5 wblb5 rbl5 vdd 0 bitcell_wired
XC6   wwl rwl wbl6 wblb6 rbl6 vdd 0 bitcell_wired
XC7   wwl rwl wbl7 wblb7 rbl7 vdd 0 bitcell_wired
XC8   wwl rwl wbl8 wblb8 rbl8 vdd 0 bitcell_wired
XC9   wwl rwl wbl9 wblb9 rbl9 vdd 0 bitcell_wired
XC10  wwl rwl wbl10 wblb10 rbl10 vdd 0 bitcell_wired
XC11  wwl rwl wbl11 wblb11 rbl11 vdd 0 bitcell_wired
XC12  wwl rwl wbl12 wblb12 rbl12 vdd 0 bitcell_wired
XC13  wwl rwl wbl13 wblb13 rbl13 vdd 0 bitcell_wired
XC14  wwl rwl wbl14 wblb14 rbl14 vdd 0 bitcell_wired
XC15  wwl rwl wbl15 wblb15 rbl15 vdd 0 bitcell_wired

* column strip, word 3 selected
XCOLUMNS
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ low low low high din din din din pre_b re wdrv
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ vdd 0 columns

* the other 15 rows on each column, and the wire
* Drawn array wiring with each coupling capacitor taken to ground, plus the
* other 15 cells' devices by charge at ss_cold (line_loads), following the
* cap corner. The word lines carry their wire alone, since the row's 16
* cells are in the deck.
XLWWL  wwl  0 cparasitic c=25.1f
XLRWL  rwl  0 cparasitic c=16.5f
XLB0   wbl0 0 cparasitic c=13.0f
XLC0   wblb0 0 cparasitic c=15.2f
XLR0   rbl0 0 cparasitic c=12.3f
XLB1   wbl1 0 cparasitic c=13.0f
XLC1   wblb1 0 cparasitic c=15.2f
XLR1   rbl1 0 cparasitic c=12.3f
XLB2   wbl2 0 cparasitic c=13.0f
XLC2   wblb2 0 cparasitic c=15.2f
XLR2   rbl2 0 cparasitic c=12.3f
XLB3   wbl3 0 cparasitic c=13.0f
XLC3   wblb3 0 cparasitic c=15.2f
XLR3   rbl3 0 cparasitic c=12.3f
XLB4   wbl4 0 cparasitic c=13.0f
XLC4   wblb4 0 cparasitic c=15.2f
XLR4   rbl4 0 cparasitic c=12.3f
XLB5   wbl5 0 cparasitic c=13.0f
XLC5   wblb5 0 cparasitic c=15.2f
XLR5   rbl5 0 cparasitic c=12.3f
XLB6   wbl6 0 cparasitic c=13.0f
XLC6   wblb6 0 cparasitic c=15.2f
XLR6   rbl6 0 cparasitic c=12.3f
XLB7   wbl7 0 cparasitic c=13.0f
XLC7   wblb7 0 cparasitic c=15.2f
XLR7   rbl7 0 cparasitic c=12.3f
XLB8   wbl8 0 cparasitic c=13.0f
XLC8   wblb8 0 cparasitic c=15.2f
XLR8   rbl8 0 cparasitic c=12.3f
XLB9   wbl9 0 cparasitic c=13.0f
XLC9   wblb9 0 cparasitic c=15.2f
XLR9   rbl9 0 cparasitic c=12.3f
XLB10  wbl10 0 cparasitic c=13.0f
XLC10  wblb10 0 cparasitic c=15.2f
XLR10  rbl10 0 cparasitic c=12.3f
XLB11  wbl11 0 cparasitic c=13.0f
XLC11  wblb11 0 cparasitic c=15.2f
XLR11  rbl11 0 cparasitic c=12.3f
XLB12  wbl12 0 cparasitic c=13.0f
XLC12  wblb12 0 cparasitic c=15.2f
XLR12  rbl12 0 cparasitic c=12.3f
XLB13  wbl13 0 cparasitic c=13.0f
XLC13  wblb13 0 cparasitic c=15.2f
XLR13  rbl13 0 cparasitic c=12.3f
XLB14  wbl14 0 cparasitic c=13.0f
XLC14  wblb14 0 cparasitic c=15.2f
XLR14  rbl14 0 cparasitic c=12.3f
XLB15  wbl15 0 cparasitic c=13.0f
XLC15  wblb15 0 cparasitic c=15.2f
XLR15  rbl15 0 cparasitic c=12.3f

* the other 15 row drivers, and the runs from the timer to the strip as in
* the macro top
XLWEN  wen   0 cparasitic c=85f
XLHI   hi    0 cparasitic c=45f
XLRE   re    0 cparasitic c=5f
XLPRE  pre_b 0 cparasitic c=3f
XLWDRV wdrv  0 cparasitic c=3f

.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd}
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0 v(xc15.qb)={vdd}
.ic v(rdata0)={vdd} v(wbl0)=0 v(wblb0)={vdd}
.ic v(rdata1)={vdd} v(wbl1)=0 v(wblb1)={vdd}
.ic v(rdata2)={vdd} v(wbl2)=0 v(wblb2)={vdd}
.ic v(rdata3)={vdd} v(wbl3)=0 v(wblb3)={vdd}
.ic v(rdata4)={vdd} v(wbl4)=0 v(wblb4)={vdd}
.ic v(rdata5)={vdd} v(wbl5)=0 v(wblb5)={vdd}
.ic v(rdata6)={vdd} v(wbl6)=0 v(wblb6)={vdd}
.ic v(rdata7)={vdd} v(wbl7)=0 v(wblb7)={vdd}
.ic v(rdata8)={vdd} v(wbl8)=0 v(wblb8)={vdd}
.ic v(rdata9)={vdd} v(wbl9)=0 v(wblb9)={vdd}
.ic v(rdata10)={vdd} v(wbl10)=0 v(wblb10)={vdd}
.ic v(rdata11)={vdd} v(wbl11)=0 v(wblb11)={vdd}
.ic v(rdata12)={vdd} v(wbl12)=0 v(wblb12)={vdd}
.ic v(rdata13)={vdd} v(wbl13)=0 v(wblb13)={vdd}
.ic v(rdata14)={vdd} v(wbl14)=0 v(wblb14)={vdd}
.ic v(rdata15)={vdd} v(wbl15)=0 v(wblb15)={vdd}

.options acct klu method=gear
.tran 0.1n 48n

.control
save vdd clk re rwl rbl15 rdata15 wdrv wen wbl15 wblb15
run
rusage time tranpoints

meas tran supply find v(vdd) at=1n
let half = supply / 2
let high_level = 0.9 * supply
let low_level = 0.1 * supply

* read of 0 in cycle 1
meas tran rwl_rise when v(rwl)=$&half rise=1 from=10n to=20n
meas tran rdata_fall when v(rdata15)=$&half fall=1 from=10n to=20n
let read_ns = (rdata_fall - rwl_rise) * 1e9

* write of 1 in cycle 2
meas tran wdrv_rise when v(wdrv)=$&half rise=1 from=39n to=48n
meas tran wen_rise when v(wen)=$&half rise=1 from=39n to=48n
meas tran wbl_settled when v(wbl15)=$&high_level rise=last from=39n to=48n
meas tran wblb_settled when v(wblb15)=$&low_level fall=last from=39n to=48n
let settled = max(wbl_settled, wblb_settled)
let settle_ns = (settled - wdrv_rise) * 1e9
let wbl_margin_ns = (wen_rise - settled) * 1e9
print read_ns settle_ns wbl_margin_ns
.endc
.end
