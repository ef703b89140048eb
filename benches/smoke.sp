smoke: two writes, one of them retried, and read-back at 50 MHz
*------------------------------------------------------------------------------
* smoke.sp  shortest whole-macro write and read-back
*------------------------------------------------------------------------------
* The second write (word 1 of row 5) is taken at the clock edge at 6.5 periods. Its first pulse
* is starved by lowering VWWL_LOW across that cycle, so the cell must miss it
* and be written by a VDD pulse in the next cycle.

.param period=20n
.include macro_bench.inc
.include ic_zero.inc

* program 0
VPROG0 prog0 0 0
VPROG1 prog1 0 0

* underdrive rail with the starved first pulse
VWL    vwwl_low 0 PWL(0 {vwwl_low} {6.6*period} {vwwl_low} {6.6*period+1n} 0.2
+ {7.4*period} 0.2 {7.4*period+1n} {vwwl_low})

.options acct klu method=gear
.tran 0.1n {17*period}

.control
save clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished xdut.wwl5 xdut.wen xdut.wwl10 vwwl_low xdut.re row0 row1 row2 row3 wsel0 wsel1 wsel2 wsel3 din0 din1 din2 din3 rd wr first dout0 dout1 dout2 dout3 done
run
rusage time tranpoints
set filetype=binary
write smoke.raw
.endc
.end
