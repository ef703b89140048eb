march: March C- over rows 0 and 15 at 50 MHz
*------------------------------------------------------------------------------
* march.sp  March C- over the eight words of two rows
*------------------------------------------------------------------------------
* Words 0 to 3 of rows 0 and 15 take the six elements of March C- with the
* 0 and F backgrounds: 40 writes and 40 reads, each read checked against the
* last write of its word. A write takes its pulse and the confirming read, so
* a word written in one pulse holds the bus for two cycles.

.param period=20n
.include macro_bench.inc
.include ic_zero.inc

* program 3
VPROG0 prog0 0 {vdd}
VPROG1 prog1 0 {vdd}

* underdrive rail
VWL    vwwl_low 0 {vwwl_low}

* The pattern deck's settings: rshunt = 1e12, xtrtol = 7 and the largest step
* at period/200. With the trtol of 1 that ngspice sets in a deck with d_cosim
* devices this program stopped at sf_cold with 'timestep too small' at
* 1.621 us, as RE fell (Design failures, entry 31).
.options acct klu method=gear rshunt=1e12 xtrtol=7
.tran {period/200} {132*period}

.control
save clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished xdut.wwl0 xdut.wwl15 xdut.wen vwwl_low
run
rusage time tranpoints
set filetype=binary
write march.raw
.endc
.end
