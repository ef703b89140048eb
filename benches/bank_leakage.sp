bank_leakage: standby current of the 1-kbit bank after a read of macro 0
*------------------------------------------------------------------------------
* bank_leakage.sp  standby supply current of four macros, mixed pattern
*------------------------------------------------------------------------------
* Every macro holds rows 0 to 7 at 1 and rows 8 to 15 at 0, which leaves each
* bit line between four high and four low nodes. Macro 0 reads row 3, the bank
* sees one idle cycle and then stays in standby with the clock low. As in the
* macro's leakage bench, the current is taken after 1.8 us, once the floating
* write bit lines have settled, and compared with the 200 ns before it.

.include ../cells/sram1k.spice
.include bank_leakage_ic.inc

* shared inputs through the source impedance
VCLK   clk_source   0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
VRD    rd_source    0 PWL(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0)
VROW   row_source   0 PWL(0 0 10.3n 0 10.4n {vdd})
VWSEL  wsel_source  0 PWL(0 0 10.3n 0 10.4n {vdd})
RCLK   clk_source  clk  200
RRD    rd_source   rd0  1k
RROW0  row_source  row0 1k
RROW1  row_source  row1 1k
RWSEL0 wsel_source wsel0 1k
RLOW   0 low 1k

* bank supplies, one source a macro
VDD0   vdd0      0 {vdd}
VDD1   vdd1      0 {vdd}
VDD2   vdd2      0 {vdd}
VDD3   vdd3      0 {vdd}
VWL0   vwwl_low0 0 {vwwl_low}
VWL1   vwwl_low1 0 {vwwl_low}
VWL2   vwwl_low2 0 {vwwl_low}
VWL3   vwwl_low3 0 {vwwl_low}

XBANK  clk rd0 low low low low low low low low row0 row1 low low
+ wsel0 low low low low low low low
+ dout0_0 dout0_1 dout0_2 dout0_3 dout1_0 dout1_1 dout1_2 dout1_3
+ dout2_0 dout2_1 dout2_2 dout2_3 dout3_0 dout3_1 dout3_2 dout3_3
+ done0 done1 done2 done3 vdd0 vdd1 vdd2 vdd3
+ vwwl_low0 vwwl_low1 vwwl_low2 vwwl_low3 0 sram1k

* controller input pins
XPD0   dout0_0 0 cparasitic c=5f

.options acct klu method=gear
* The operating point of four extracted macros is not attempted, for the
* reason given in the macro's leakage bench: the run starts from the initial
* conditions, and the 10 ns before the read let the periphery settle.
.tran 1n 2u 0 10n uic

.control
save clk rd0 dout0_0 xbank.xm0.rwl3
+ i(vdd0) i(vdd1) i(vdd2) i(vdd3) i(vwl0) i(vwl1) i(vwl2) i(vwl3)
run
rusage time tranpoints

* the read of row 3 must have happened and given the stored 1
meas tran read_rwl when v(xbank.xm0.rwl3)=0.45 rise=1
meas tran read_one find v(dout0_0) at=25n

* settled standby current of each macro, VDD and VWWL_LOW together
meas tran m0_vdd avg i(vdd0) from=1.8u to=2u
meas tran m1_vdd avg i(vdd1) from=1.8u to=2u
meas tran m2_vdd avg i(vdd2) from=1.8u to=2u
meas tran m3_vdd avg i(vdd3) from=1.8u to=2u
meas tran m0_vwl avg i(vwl0) from=1.8u to=2u
meas tran m1_vwl avg i(vwl1) from=1.8u to=2u
meas tran m2_vwl avg i(vwl2) from=1.8u to=2u
meas tran m3_vwl avg i(vwl3) from=1.8u to=2u
meas tran m0_early avg i(vdd0) from=1.6u to=1.8u
meas tran m1_early avg i(vdd1) from=1.6u to=1.8u
meas tran m2_early avg i(vdd2) from=1.6u to=1.8u
meas tran m3_early avg i(vdd3) from=1.6u to=1.8u
let bank_vdd = m0_vdd + m1_vdd + m2_vdd + m3_vdd
let bank_vdd_early = m0_early + m1_early + m2_early + m3_early

let macro0_ua = -(m0_vdd + m0_vwl) * 1e6
let macro1_ua = -(m1_vdd + m1_vwl) * 1e6
let macro2_ua = -(m2_vdd + m2_vwl) * 1e6
let macro3_ua = -(m3_vdd + m3_vwl) * 1e6
let standby_drift_pct = 100 * (bank_vdd_early - bank_vdd) / bank_vdd
let read_ok = (read_one gt 0.6) * (read_rwl gt 0)
print read_ok macro0_ua macro1_ua macro2_ua macro3_ua standby_drift_pct
if read_ok gt 0.5
  let standby_ua = macro0_ua + macro1_ua + macro2_ua + macro3_ua
  print standby_ua
else
  echo "bank_leakage: the read of row 3 did not give the stored 1, so no standby figure"
end
.endc
.end
