leakage: standby current of three macros after a read of a 1 and an idle cycle
*------------------------------------------------------------------------------
* leakage.sp  standby supply current, three stored patterns
*------------------------------------------------------------------------------
* Three copies of the macro hold all 0, all 1, and eight rows of each value,
* which leaves every bit line between four high and four low nodes. Each
* reads row 3, sees one idle cycle and then stays in standby with the clock
* low. The floating write bit lines settle on leakage alone, so the current
* is taken after 1.8 us and compared with the 200 ns before it.

.include ../cells/sram256.spice
.include leakage_ic.inc

* shared inputs through the source impedance
VCLK   clk_source   0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
VRD    rd_source    0 PWL(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0)
VROW   row_source   0 PWL(0 0 10.3n 0 10.4n {vdd})
VWSEL  wsel_source  0 PWL(0 0 10.3n 0 10.4n {vdd})
RCLK   clk_source  clk  200
RRD    rd_source   rd   1k
RROW0  row_source  row0 1k
RROW1  row_source  row1 1k
RWSEL0 wsel_source wsel0 1k
RLOW   0 low 1k

* one supply pair each, so their currents are apart
VDDZ   vdd_zero 0 {vdd}
VWLZ   vwl_zero 0 {vwwl_low}
VDDO   vdd_one  0 {vdd}
VWLO   vwl_one  0 {vwwl_low}
VDDH   vdd_half 0 {vdd}
VWLH   vwl_half 0 {vwwl_low}

XZERO  clk rd low low row0 row1 low low wsel0 low low low low low low low
+ dout0_zero dout1_zero dout2_zero dout3_zero done_zero vdd_zero vwl_zero 0 sram256
XONE   clk rd low low row0 row1 low low wsel0 low low low low low low low
+ dout0_one dout1_one dout2_one dout3_one done_one vdd_one vwl_one 0 sram256
XHALF  clk rd low low row0 row1 low low wsel0 low low low low low low low
+ dout0_half dout1_half dout2_half dout3_half done_half vdd_half vwl_half 0 sram256

* controller input pins
XPZ    dout0_zero 0 cparasitic c=5f
XPO    dout0_one  0 cparasitic c=5f
XPH    dout0_half 0 cparasitic c=5f

.options acct klu method=gear
* The operating point of three extracted macros stayed in gmin stepping past
* the bench's 40 minutes, so the run starts from the initial conditions: the
* stored data as given, every other node at 0 V. The read of row 3 checks
* that the data were kept, and the 10 ns before it let the periphery settle.
.tran 1n 2u 0 10n uic

.control
save clk rd dout0_zero dout0_one dout0_half xone.rwl3 i(vddz) i(vwlz) i(vddo) i(vwlo) i(vddh) i(vwlh)
run
rusage time tranpoints

* the read of row 3 must have happened, and given 1 where 1 is stored
meas tran read_rwl when v(xone.rwl3)=0.45 rise=1
meas tran read_one find v(dout0_one) at=25n
meas tran read_zero find v(dout0_zero) at=25n

* settled standby current of each pattern, VDD and VWWL_LOW together
meas tran zero_vdd avg i(vddz) from=1.8u to=2u
meas tran zero_vwl avg i(vwlz) from=1.8u to=2u
meas tran one_vdd  avg i(vddo) from=1.8u to=2u
meas tran one_vwl  avg i(vwlo) from=1.8u to=2u
meas tran half_vdd avg i(vddh) from=1.8u to=2u
meas tran half_vwl avg i(vwlh) from=1.8u to=2u
meas tran half_vdd_early avg i(vddh) from=1.6u to=1.8u

let standby_zero_ua = -(zero_vdd + zero_vwl) * 1e6
let standby_one_ua  = -(one_vdd + one_vwl) * 1e6
let standby_half_ua = -(half_vdd + half_vwl) * 1e6
let standby_drift_pct = 100 * (half_vdd_early - half_vdd) / half_vdd
let read_ok = (read_one gt 0.6) * (read_zero lt 0.3) * (read_rwl gt 0)
let standby_ua = standby_zero_ua
if standby_one_ua gt standby_ua
  let standby_ua = standby_one_ua
end
if standby_half_ua gt standby_ua
  let standby_ua = standby_half_ua
end
print read_ok standby_zero_ua standby_one_ua standby_half_ua standby_drift_pct
if read_ok gt 0.5
  print standby_ua
else
  echo "leakage: the read of row 3 did not give the stored data, so no standby figure"
end
.endc
.end
