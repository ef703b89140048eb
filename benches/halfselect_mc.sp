halfselect_mc: one row written with all four write cycles, half-selected cells watched
*------------------------------------------------------------------------------
* halfselect_mc.sp  half-select disturb of one row with its periphery
*------------------------------------------------------------------------------
* The row holds 0101... (odd columns at 1). Word 1 (columns 1, 5, 9 and 13)
* is written with 0 in clock cycles 0 to 3, with DONE held low so the VDD
* pulse is given in every cycle after the first. The twelve half-selected
* cells are rewritten with their own read-out each cycle and must keep it.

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
VFIRST first_source 0 PWL(0 {vdd} 30.3n {vdd} 30.4n 0)
RFIRST first_source first 1k
RHIGH  vdd high 1k
RLOW   0   low  1k

* timer, row driver and read word line buffer
XTIMER clk high high first low re pre_b wdrv wen hi vdd 0 write_timer
XDRV   high wen hi wwl vdd vwwl_low 0 wwl_driver
* the decoder's last two stages for this row, as in the row decoder
XRG    high re rwlb vdd 0 nand2
XRD    rwlb rwl vdd 0 inv wn=0.6u wp=1.2u

* the row, each cell with its drawn storage-node wiring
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

* column strip, word 1 selected, DIN = 0
XCOLUMNS
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ low high low low low low low low pre_b re wdrv
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ vdd 0 columns

* the other 15 rows on each column, and the wire
* Drawn array wiring with each coupling capacitor taken to ground, plus
* the other 15 cells' devices by charge at ss_cold (line_loads): WBL 10.1 fF
* and 2.9 fF of access drains, WBLB 12.2 fF and 3.0 fF, RBL 8.5 fF and 3.8 fF
* of read-access drains. They follow the cap corner, the macro's wiring does not.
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
* word-line wire alone, since the row's 16 cells are in the deck
XLWWL  wwl  0 cparasitic c=25.1f
XLRWL  rwl  0 cparasitic c=16.5f
* the other 15 drivers on the timer's outputs
XLWEN  wen   0 cparasitic c=75f
XLHI   hi    0 cparasitic c=45f
* the runs from the timer to the column strip, as in the macro top
XLWDRV wdrv  0 cparasitic c=3f
XLRE   re    0 cparasitic c=5f
XLPRE  pre_b 0 cparasitic c=3f

.ic v(xc0.q)={0} v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)={0}
.ic v(xc2.q)={0} v(xc2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)={0}
.ic v(xc4.q)={0} v(xc4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)={0}
.ic v(xc6.q)={0} v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)={0}
.ic v(xc8.q)={0} v(xc8.qb)={vdd}
.ic v(xc9.q)={vdd} v(xc9.qb)={0}
.ic v(xc10.q)={0} v(xc10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)={0}
.ic v(xc12.q)={0} v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)={0}
.ic v(xc14.q)={0} v(xc14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)={0}

* Default reltol, with rshunt putting 1 Tohm from every node to ground as
* the pattern deck does, in place of the reltol = 1e-4 that a NaN iterate on
* an earlier netlist at fs_hot once took (Design failures, entry 17). The
* largest step is the 0.1 ns of the other decks: with a 1 ns largest step
* the steps grew in the quiet parts of a cycle, and 2 of 200 samples at
* ff_hot stopped when one crossed the switching of the timer (Design
* failures, entries 31 and 32). The run ends at the last check, 89.8 ns.
.options acct klu method=gear rshunt=1e12
.tran 0.1n 90n

.control
save clk wwl xc0.q xc0.qb xc1.q xc1.qb xc2.q xc2.qb xc3.q xc3.qb xc4.q xc4.qb xc5.q xc5.qb xc6.q xc6.qb xc7.q xc7.qb xc8.q xc8.qb xc9.q xc9.qb xc10.q xc10.qb xc11.q xc11.qb xc12.q xc12.qb xc13.q xc13.qb xc14.q xc14.qb xc15.q xc15.qb
run
rusage time tranpoints
set filetype=binary
write halfselect_mc.raw
.endc
.end
