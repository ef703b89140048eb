write_mc: one cell written both ways with its real drivers and timer
*------------------------------------------------------------------------------
* write_mc.sp  write cycles of one cell on loaded columns
*------------------------------------------------------------------------------
* The cell starts at Q = 0, is written to 1 in clock cycles 0 to 3 and back
* to 0 in cycles 5 to 8. DONE is held low, so the timer gives the short
* underdriven pulse in the first cycle of each write and a VDD pulse in each
* of the next three. Cycles 4 and 9 are the controller's verify reads, with
* WR low, so DIN never changes on the edge that ends a pulse. The post script
* counts the pulses each write needed.

.include ../cells/write_timer.spice
.include ../cells/wwl_driver.spice
.include ../cells/column.spice
.include ../cells/bitcell_wired.spice

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk_source 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
RCLK   clk_source clk 200

* controller side, settled 0.3 ns after each CLK rise
VFIRST first_source 0 PWL(0 {vdd} 30.3n {vdd} 30.4n 0 110.3n 0 110.4n {vdd} 130.3n {vdd} 130.4n 0)
VDIN   din_source   0 PWL(0 {vdd} 110.3n {vdd} 110.4n 0)
VWR    wr_source    0 PWL(0 {vdd} 90.3n {vdd} 90.4n 0 110.3n 0 110.4n {vdd} 190.3n {vdd} 190.4n 0)
RFIRST first_source first 1k
RDIN   din_source   din   1k
RWR    wr_source    wr    1k
RHIGH  vdd high 1k
RLOW   0   low  1k

* timer, one row driver and one column tile; the cell with its drawn storage-node wiring
XTIMER clk high wr first low re pre_b wdrv wen hi vdd 0 write_timer
XDRV   high wen hi wwl vdd vwwl_low 0 wwl_driver
XCOL   rbl wbl wblb pre_b re high din wdrv rdata vdd 0 column
XCELL  wwl low wbl wblb rbl vdd 0 bitcell_wired

* the other 15 cells of the row and of the column, and their wire
* Drawn array wiring with each coupling capacitor taken to ground, plus the
* other cells' devices by charge at ss_cold (line_loads). These follow the cap
* corner, while the macro's extracted wiring does not.
* 25.1 fF of wire, 30 access gates 6.2 fF
XLWWL  wwl  0 cparasitic c=31.3f
* 10.1 fF of wire, 15 access drains 2.9 fF
XLWBL  wbl  0 cparasitic c=13.0f
* 12.2 fF of wire, 15 access drains 3.0 fF
XLWBLB wblb 0 cparasitic c=15.2f
* 8.5 fF of wire, 15 read-access drains 3.8 fF
XLRBL  rbl  0 cparasitic c=12.3f
* the other 15 row drivers on the timer's outputs, estimated
XLWEN  wen   0 cparasitic c=85f
XLHI   hi    0 cparasitic c=45f
* the other 15 tiles, from the extracted strip at ss_cold (rail_loads), and
* the runs from the timer to the strip
XLWDRV wdrv  0 cparasitic c=102f
XLRE   re    0 cparasitic c=57f
XLPRE  pre_b 0 cparasitic c=22f

.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.options acct method=gear
.tran 0.1n 215n

.control
save clk wen wwl vwwl_low xcell.q xcell.qb
run
rusage time tranpoints
set filetype=binary
write write_mc.raw
.endc
.end
