column: one column tile on its loaded lines, read of 0 then a write of 1
*------------------------------------------------------------------------------
* column.sp  read and write edges of one column tile
*------------------------------------------------------------------------------
* The cell holds 0. Cycle 1 (CLK rise at 10 ns) is a read, so RBL falls and
* RDATA falls from the 1 that it held. Cycle 2 (30 ns) is a write of 1 with
* the tile selected, so at CLK fall WDRV rises, WBL rises from 0 and WBLB
* falls from VDD, and WEN rises after the timer's bit-line delay. The read is
* timed from RWL rise to RDATA, and the write by the margin from the later
* bit line settling within 10% of VDD to WEN rise.

.include ../cells/write_timer.spice
.include ../cells/wwl_driver.spice
.include ../cells/column.spice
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

* timer, row driver, read word line buffer and the tile, selected
XTIMER clk high wr high low re pre_b wdrv wen hi vdd 0 write_timer
XDRV   high wen hi wwl vdd vwwl_low 0 wwl_driver
XRG    high re rwlb vdd 0 nand2
XRD    rwlb rwl vdd 0 inv wn=0.6u wp=1.2u
XCOL   rbl wbl wblb pre_b re high din wdrv rdata vdd 0 column
XCELL  wwl rwl wbl wblb rbl vdd 0 bitcell_wired

* the other 15 cells of the column and of the row, and their wire
* Drawn array wiring with each coupling capacitor taken to ground, plus the
* other cells' devices by charge at ss_cold (line_loads), following the cap
* corner.
XLWWL  wwl  0 cparasitic c=31.3f
XLRWL  rwl  0 cparasitic c=21.3f
XLWBL  wbl  0 cparasitic c=13.0f
XLWBLB wblb 0 cparasitic c=15.2f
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
.ic v(rdata)={vdd} v(wbl)=0 v(wblb)={vdd}

.options acct klu method=gear
.tran 0.1n 48n

.control
save vdd clk re rwl rbl rdata wdrv wen wbl wblb
run
rusage time tranpoints

meas tran supply find v(vdd) at=1n
let half = supply / 2
let high_level = 0.9 * supply
let low_level = 0.1 * supply

* read of 0 in cycle 1
meas tran rwl_rise when v(rwl)=$&half rise=1 from=10n to=20n
meas tran rdata_fall when v(rdata)=$&half fall=1 from=10n to=20n
let read_ns = (rdata_fall - rwl_rise) * 1e9

* write of 1 in cycle 2
meas tran wdrv_rise when v(wdrv)=$&half rise=1 from=39n to=48n
meas tran wen_rise when v(wen)=$&half rise=1 from=39n to=48n
meas tran wbl_settled when v(wbl)=$&high_level rise=last from=39n to=48n
meas tran wblb_settled when v(wblb)=$&low_level fall=last from=39n to=48n
let settled = max(wbl_settled, wblb_settled)
let settle_ns = (settled - wdrv_rise) * 1e9
let wbl_margin_ns = (wen_rise - settled) * 1e9
print read_ns settle_ns wbl_margin_ns
.endc
.end
