power: alternating writes and reads at 50 MHz
*------------------------------------------------------------------------------
* power.sp  average supply power, writes alternating with reads
*------------------------------------------------------------------------------
* Five writes that flip all four bits of their word alternate with reads of
* the other word, taken from clock edge 5. Every write takes one pulse and its
* confirming read, so the window from edge 5 to edge 20 holds ten writes'
* and reads' worth of cycles in the ratio two to one. The controller is not
* counted, since it sits outside the supply pins.

.param period=20n
.include macro_bench.inc
.include ic_zero.inc

* program 2
VPROG0 prog0 0 0
VPROG1 prog1 0 {vdd}

* underdrive rail
VWL    vwwl_low 0 {vwwl_low}

.options acct klu method=gear
.tran 0.1n {23*period}
.meas tran vdd_current avg i(vdd) from={5.5*period} to={20.5*period}
.meas tran vwl_current avg i(vwl) from={5.5*period} to={20.5*period}
.meas tran average_uw param='-(vdd_current*vdd + vwl_current*vwwl_low)*1e6'

.control
save i(vdd) i(vwl) clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished
run
rusage time tranpoints
set filetype=binary
write power.raw
.endc
.end
