pattern: writes and read-back over rows 5 and 10 and their neighbour words
*------------------------------------------------------------------------------
* pattern.sp  write and read-back pattern over two rows
*------------------------------------------------------------------------------
* Every word of rows 5 and 10 is written and read back twice, so each write
* half-selects the other three words of its row. As in the smoke bench, the
* second write (word 1 of row 5, taken at 6.5 periods) gets a starved first
* pulse and must be finished by a VDD pulse.

.param period=20n
.include macro_bench.inc
.include ic_zero.inc

* program 1
VPROG0 prog0 0 {vdd}
VPROG1 prog1 0 0

* underdrive rail with the starved first pulse
VWL    vwwl_low 0 PWL(0 {vwwl_low} {6.6*period} {vwwl_low} {6.6*period+1n} 0.2
+ {7.4*period} 0.2 {7.4*period+1n} {vwwl_low})

* rshunt ties every node to ground through 1 Tohm, 1 pA at 1 V. Without it
* the run at sf_cold on the extracted array stopped with 'timestep too small'
* once a Newton iterate had gone NaN (Design failures, entry 20).
* xtrtol = 7 gives the truncation-error tolerance back its default of 7, which
* ngspice lowers to 1 when a deck holds d_cosim devices. The pattern's figures
* are read-back errors, write-cycle counts and the plateau of the retried
* pulse, none of them an edge time (Design failures, entry 30).
.options acct klu method=gear rshunt=1e12 xtrtol=7
* The step is capped at the print step, period/200, so the 25 MHz stretch run
* takes half the points of a fixed 0.1 ns. Larger steps stopped pattern runs
* with 'timestep too small' (README, section on simulation cost).
.tran {period/200} {98*period}

.control
save clk m_req m_we m_addr0 m_addr1 m_addr2 m_addr3 m_addr4 m_addr5 m_wdata0 m_wdata1 m_wdata2 m_wdata3 m_ready m_rvalid m_rdata0 m_rdata1 m_rdata2 m_rdata3 m_wfail m_wcycles0 m_wcycles1 m_wcycles2 m_finished xdut.wwl5 xdut.wen vwwl_low
run
rusage time tranpoints
set filetype=binary
write pattern.raw
.endc
.end
