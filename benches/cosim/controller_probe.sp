controller probe with the macro inputs tied low
* ------------------------------------------------------------------------------
* controller_probe.sp  bridge timing of the co-simulated controller
* ------------------------------------------------------------------------------
* Run from the repository root with 'make -f mk/cosim.mk cosim-probe', which
* builds the shared object, substitutes $ROOT in a copy of controller.inc and
* runs this deck beside it in build/cosim/probe.
*
* DONE stays low, so both writes of the smoke program run all five write
* cycles and fail. Clock edges are counted from the first one at 10 ns, reset
* is released at 25 ns, and the first write is taken at clock edge 5.

.param vdd = 0.9
.csparam supply = {vdd}

.include controller.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

v_vdd   vdd   0 {vdd}
v_clk   clk   0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
v_rst   rst_n 0 pwl(0 0 25n 0 25.1n {vdd})
v_prog0 prog0 0 0
v_prog1 prog1 0 0
v_dout  dout  0 0
v_done  done  0 0

x_controller clk rst_n prog0 prog1 dout dout dout dout done
+ row0 row1 row2 row3 wsel0 wsel1 wsel2 wsel3 din0 din1 din2 din3 rd wr first
+ req we addr0 addr1 addr2 addr3 addr4 addr5 wdata0 wdata1 wdata2 wdata3 ready rvalid
+ rdata0 rdata1 rdata2 rdata3 wfail wcycles0 wcycles1 wcycles2 finished vdd 0
+ controller

* Macro pin loads
r_row0  row0  0 1meg
r_row1  row1  0 1meg
r_row2  row2  0 1meg
r_row3  row3  0 1meg
r_wsel0 wsel0 0 1meg
r_wsel1 wsel1 0 1meg
r_wsel2 wsel2 0 1meg
r_wsel3 wsel3 0 1meg
r_din0  din0  0 1meg
r_din1  din1  0 1meg
r_din2  din2  0 1meg
r_din3  din3  0 1meg
r_rd    rd    0 1meg
r_wr    wr    0 1meg
r_first first 0 1meg

.control
set num_threads = 1
tran 10p 460n 0 10p

* ------------------------------------------------------------------------------
* Clock to output delays
* ------------------------------------------------------------------------------

let half = supply / 2
echo "half level $&half V"
meas tran delay_rd_rise    trig v(clk) val=half rise=5  targ v(rd)       val=half rise=1
meas tran delay_wr_rise    trig v(clk) val=half rise=5  targ v(wr)       val=half rise=1
meas tran delay_first_rise trig v(clk) val=half rise=5  targ v(first)    val=half rise=1
meas tran delay_row0_rise  trig v(clk) val=half rise=5  targ v(row0)     val=half rise=1
meas tran delay_row2_rise  trig v(clk) val=half rise=5  targ v(row2)     val=half rise=1
meas tran delay_wsel0_rise trig v(clk) val=half rise=5  targ v(wsel0)    val=half rise=1
meas tran delay_din1_rise  trig v(clk) val=half rise=5  targ v(din1)     val=half rise=1
meas tran delay_first_fall trig v(clk) val=half rise=6  targ v(first)    val=half fall=1
meas tran delay_wr_fall    trig v(clk) val=half rise=9  targ v(wr)       val=half fall=1
meas tran delay_wsel0_fall trig v(clk) val=half rise=10 targ v(wsel0)    val=half fall=1
meas tran delay_wsel1_rise trig v(clk) val=half rise=10 targ v(wsel1)    val=half rise=1
meas tran delay_din1_fall  trig v(clk) val=half rise=10 targ v(din1)     val=half fall=1
meas tran delay_rd_fall    trig v(clk) val=half rise=19 targ v(rd)       val=half fall=1
meas tran delay_finished   trig v(clk) val=half rise=20 targ v(finished) val=half rise=1

let low_level  = 0.1 * supply
let high_level = 0.9 * supply
meas tran clk_rise_time trig v(clk) val=low_level rise=5 targ v(clk) val=high_level rise=5
meas tran rd_rise_time  trig v(rd)  val=low_level rise=1 targ v(rd)  val=high_level rise=1

* ------------------------------------------------------------------------------
* Cycle table
* ------------------------------------------------------------------------------
* Sampled 5 ns after each clock edge, on a uniform copy of the run.

linearize
let half = supply / 2
echo "half level $&half V"
let sample_step = time[1] - time[0]
echo "cycle table: values 5 ns after clock edge N, wsel in binary, others in decimal"
let edge = 1
while edge <= 21
  let i = floor((15n + 20n * (edge - 1)) / sample_step + 0.5)
  let c_row = (v(row0)[$&i] gt half) + 2 * (v(row1)[$&i] gt half) + 4 * (v(row2)[$&i] gt half) + 8 * (v(row3)[$&i] gt half)
  let c_wsel = (v(wsel0)[$&i] gt half) + 10 * (v(wsel1)[$&i] gt half) + 100 * (v(wsel2)[$&i] gt half) + 1000 * (v(wsel3)[$&i] gt half)
  let c_din = (v(din0)[$&i] gt half) + 2 * (v(din1)[$&i] gt half) + 4 * (v(din2)[$&i] gt half) + 8 * (v(din3)[$&i] gt half)
  let c_addr = (v(addr0)[$&i] gt half) + 2 * (v(addr1)[$&i] gt half) + 4 * (v(addr2)[$&i] gt half) + 8 * (v(addr3)[$&i] gt half) + 16 * (v(addr4)[$&i] gt half) + 32 * (v(addr5)[$&i] gt half)
  let c_wdata = (v(wdata0)[$&i] gt half) + 2 * (v(wdata1)[$&i] gt half) + 4 * (v(wdata2)[$&i] gt half) + 8 * (v(wdata3)[$&i] gt half)
  let c_rdata = (v(rdata0)[$&i] gt half) + 2 * (v(rdata1)[$&i] gt half) + 4 * (v(rdata2)[$&i] gt half) + 8 * (v(rdata3)[$&i] gt half)
  let c_wcycles = (v(wcycles0)[$&i] gt half) + 2 * (v(wcycles1)[$&i] gt half) + 4 * (v(wcycles2)[$&i] gt half)
  let c_rd = v(rd)[$&i] gt half
  let c_wr = v(wr)[$&i] gt half
  let c_first = v(first)[$&i] gt half
  let c_req = v(req)[$&i] gt half
  let c_we = v(we)[$&i] gt half
  let c_ready = v(ready)[$&i] gt half
  let c_rvalid = v(rvalid)[$&i] gt half
  let c_wfail = v(wfail)[$&i] gt half
  let c_finished = v(finished)[$&i] gt half
  echo "edge $&edge: row $&c_row wsel $&c_wsel din $&c_din rd $&c_rd wr $&c_wr first $&c_first | req $&c_req we $&c_we addr $&c_addr wdata $&c_wdata ready $&c_ready | rvalid $&c_rvalid rdata $&c_rdata wfail $&c_wfail wcycles $&c_wcycles finished $&c_finished"
  let edge = edge + 1
end
quit
.endc

.end
