model write sample: one cell, first and later pulse, both directions
*------------------------------------------------------------------------------
* write_sample.sp  one mismatch sample of the model bench
*------------------------------------------------------------------------------
* The model bench puts the corner's mismatch header and netlist after the
* title line. One transient from one operating point gives four write phases,
* each from the opposite value: a short pulse at VWWL_LOW to 1, a VDD pulse to
* 0, a VDD pulse to 1 and a short pulse to 0. A VDD pulse always flips the
* cell, so only a first pulse to 1 that misses leaves the next phase's start
* wrong, and the bench then runs that phase alone (write_form.sp).
*
* The run starts late in the read phase, CLK high and the controller's
* inputs settled, with the timer's write request set to the state that the
* idle cycle before it leaves. The first phase thus starts from the operating
* point, as the macro bench's write does, and the later ones from the bit-line
* levels that the phase before left. FIRST and DIN change 4 ns after each CLK
* rise, once WDRV has fallen, so the bit lines never swing under a falling
* word line (the write_mc bench keeps DIN for its verify cycles for the same
* reason).

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk_source 0 PULSE({vdd} 0 1n 0.1n 0.1n 9.9n 20n)
RCLK   clk_source clk 200

* controller side
VFIRST first_source 0 PWL(0 {vdd} 15n {vdd} 15.1n 0 55n 0 55.1n {vdd})
VDIN   din_source   0 PWL(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0)
RFIRST first_source first 1k
RDIN   din_source   din   1k
RHIGH  vdd high 1k
RLOW   0   low  1k

* timer, one row driver and one column tile; the cell with its drawn storage-node wiring
XTIMER clk high high first low re pre_b wdrv wen hi vdd 0 write_timer
XDRV   high wen hi wwl vdd vwwl_low 0 wwl_driver
XCOL   rbl wbl wblb pre_b re high din wdrv rdata vdd 0 column
XCELL  wwl low wbl wblb rbl vdd 0 bitcell_wired

* the other 15 cells of the row and of the column, and their wire
* Drawn array wiring with each coupling capacitor taken to ground, plus the
* other cells' devices by charge at ss_cold, as in the write_mc bench. The
* drawn loads are divided by the kit's cap corner factor, which cparasitic
* multiplies them by, so they keep their nominal value at every corner as
* signoff writes the macro's extracted wiring. The samples and the macro run
* that they are compared with then take one wire model.
* 25.1 fF of wire, 30 access gates 6.2 fF
XLWWL  wwl   0 cparasitic c={31.3e-15/cap_cpara}
* 10.1 fF of wire, 15 access drains 2.9 fF
XLWBL  wbl   0 cparasitic c={13e-15/cap_cpara}
* 12.2 fF of wire, 15 access drains 3.0 fF
XLWBLB wblb  0 cparasitic c={15.2e-15/cap_cpara}
* 8.5 fF of wire, 15 read-access drains 3.8 fF
XLRBL  rbl   0 cparasitic c={12.3e-15/cap_cpara}

* the other 15 tiles on the timer's outputs, from the extracted strip at
* ss_cold (rail_loads), and the runs from the timer to the strip
XLWDRV wdrv  0 cparasitic c={102e-15/cap_cpara}
XLRE   re    0 cparasitic c={57e-15/cap_cpara}
XLPRE  pre_b 0 cparasitic c={22e-15/cap_cpara}

* the other 15 row drivers, estimated as in the macro top, where the row side
* is not drawn
XLWEN  wen   0 cparasitic c=85f
XLHI   hi    0 cparasitic c=45f

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ic v(xtimer.xh0.x)={vdd} v(xtimer.wl)=0

.options acct method=gear
.tran 0.1n 73.5n

.control
set filetype=binary
save clk wen wwl vdd vwwl_low xcell.q xcell.qb
run
write write_sample.raw
rusage time tranpoints
.endc
.end
