power: alternating writes and reads at 50 MHz
*------------------------------------------------------------------------------
* power.sp  average supply power, writes alternating with reads
*------------------------------------------------------------------------------
* Five writes, each flipping all four bits of its word, alternate with reads
* of the other word from the clock edge at 90 ns. A write takes its pulse
* and the confirming read, two clock cycles, and a read one, so the window
* from 90 ns to 390 ns holds all ten operations. The controller sits outside
* the supply pins and is not counted.

.param period=20n
.include macro_bench.inc
.include ic_zero.inc

* program 2
VPROG0 prog0 0 0
VPROG1 prog1 0 {vdd}

* underdrive rail
VWL    vwwl_low 0 {vwwl_low}

.options acct klu method=gear
.tran 0.1n {21*period}

.control
save i(vdd) i(vwl) vdd vwwl_low clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished
run
rusage time tranpoints

* supply power over the ten operations, at 20 ns a cycle
meas tran vdd_current avg i(vdd) from=90n to=390n
meas tran vwl_current avg i(vwl) from=90n to=390n
let average_uw = -(vdd_current * vecmax(v(vdd)) + vwl_current * vecmax(v(vwwl_low))) * 1e6
print average_uw
set filetype=binary
write power.raw
.endc
.end
