macro_input_cap: charge into each macro input over its edge, in standby
*------------------------------------------------------------------------------
* macro_input_cap.sp  input capacitance of the macro's pins
*------------------------------------------------------------------------------
* Gives the load of one macro input for the controller's flow. Each input is
* driven by its own ideal source and pulsed once, 2 ns high on 100 ps ramps,
* while the others sit low and CLK is low (standby). DIN is pulsed with WSEL0
* high, so that each DIN pin also sees the selected column's data node. The
* capacitance is the charge that the source delivers over the edge, divided
* by VDD, the larger of the rising and the falling edge.

.include ../cells/sram256.spice

VDD    vdd      0 {vdd}
VWL    vwwl_low 0 {vwwl_low}
VCLK   clk      0 0

* one pulse a pin, 5 ns apart
.param rise=0.1n width=2n
VRD     rd     0 PULSE(0 {vdd} 5n  {rise} {rise} {width} 1)
VWR     wr     0 PULSE(0 {vdd} 10n {rise} {rise} {width} 1)
VFIRST  first  0 PULSE(0 {vdd} 15n {rise} {rise} {width} 1)
VROW0   row0   0 PULSE(0 {vdd} 20n {rise} {rise} {width} 1)
VROW1   row1   0 PULSE(0 {vdd} 25n {rise} {rise} {width} 1)
VROW2   row2   0 PULSE(0 {vdd} 30n {rise} {rise} {width} 1)
VROW3   row3   0 PULSE(0 {vdd} 35n {rise} {rise} {width} 1)
VWSEL1  wsel1  0 PULSE(0 {vdd} 40n {rise} {rise} {width} 1)
VWSEL2  wsel2  0 PULSE(0 {vdd} 45n {rise} {rise} {width} 1)
VWSEL3  wsel3  0 PULSE(0 {vdd} 50n {rise} {rise} {width} 1)
VWSEL0  wsel0  0 PWL(0 0 55n 0 55.1n {vdd})
VDIN0   din0   0 PULSE(0 {vdd} 60n {rise} {rise} {width} 1)
VDIN1   din1   0 PULSE(0 {vdd} 65n {rise} {rise} {width} 1)
VDIN2   din2   0 PULSE(0 {vdd} 70n {rise} {rise} {width} 1)
VDIN3   din3   0 PULSE(0 {vdd} 75n {rise} {rise} {width} 1)

XDUT   clk rd wr first row0 row1 row2 row3 wsel0 wsel1 wsel2 wsel3
+ din0 din1 din2 din3 dout0 dout1 dout2 dout3 done vdd vwwl_low 0 sram256

.options acct klu method=gear
.tran 10p 80n

* charge over each edge, from 0.1 ns before it to 1.9 ns after, in fF
.meas tran rd_up      INTEG i(VRD)    FROM=4.9n  TO=6.9n
.meas tran rd_down    INTEG i(VRD)    FROM=7.0n  TO=9.0n
.meas tran wr_up      INTEG i(VWR)    FROM=9.9n  TO=11.9n
.meas tran wr_down    INTEG i(VWR)    FROM=12.0n TO=14.0n
.meas tran first_up   INTEG i(VFIRST) FROM=14.9n TO=16.9n
.meas tran first_down INTEG i(VFIRST) FROM=17.0n TO=19.0n
.meas tran row0_up    INTEG i(VROW0)  FROM=19.9n TO=21.9n
.meas tran row0_down  INTEG i(VROW0)  FROM=22.0n TO=24.0n
.meas tran row1_up    INTEG i(VROW1)  FROM=24.9n TO=26.9n
.meas tran row1_down  INTEG i(VROW1)  FROM=27.0n TO=29.0n
.meas tran row2_up    INTEG i(VROW2)  FROM=29.9n TO=31.9n
.meas tran row2_down  INTEG i(VROW2)  FROM=32.0n TO=34.0n
.meas tran row3_up    INTEG i(VROW3)  FROM=34.9n TO=36.9n
.meas tran row3_down  INTEG i(VROW3)  FROM=37.0n TO=39.0n
.meas tran wsel1_up   INTEG i(VWSEL1) FROM=39.9n TO=41.9n
.meas tran wsel1_down INTEG i(VWSEL1) FROM=42.0n TO=44.0n
.meas tran wsel2_up   INTEG i(VWSEL2) FROM=44.9n TO=46.9n
.meas tran wsel2_down INTEG i(VWSEL2) FROM=47.0n TO=49.0n
.meas tran wsel3_up   INTEG i(VWSEL3) FROM=49.9n TO=51.9n
.meas tran wsel3_down INTEG i(VWSEL3) FROM=52.0n TO=54.0n
.meas tran wsel0_up   INTEG i(VWSEL0) FROM=54.9n TO=56.9n
.meas tran din0_up    INTEG i(VDIN0)  FROM=59.9n TO=61.9n
.meas tran din0_down  INTEG i(VDIN0)  FROM=62.0n TO=64.0n
.meas tran din1_up    INTEG i(VDIN1)  FROM=64.9n TO=66.9n
.meas tran din1_down  INTEG i(VDIN1)  FROM=67.0n TO=69.0n
.meas tran din2_up    INTEG i(VDIN2)  FROM=69.9n TO=71.9n
.meas tran din2_down  INTEG i(VDIN2)  FROM=72.0n TO=74.0n
.meas tran din3_up    INTEG i(VDIN3)  FROM=74.9n TO=76.9n
.meas tran din3_down  INTEG i(VDIN3)  FROM=77.0n TO=79.0n

* a source that charges its pin delivers current out of its positive node,
* which ngspice counts as negative
.meas tran rd_ff    param='1e15*max(-rd_up, rd_down)/vdd'
.meas tran wr_ff    param='1e15*max(-wr_up, wr_down)/vdd'
.meas tran first_ff param='1e15*max(-first_up, first_down)/vdd'
.meas tran row_ff   param='1e15*max(max(max(-row0_up, row0_down), max(-row1_up, row1_down)), max(max(-row2_up, row2_down), max(-row3_up, row3_down)))/vdd'
.meas tran wsel_ff  param='1e15*max(max(max(-wsel1_up, wsel1_down), max(-wsel2_up, wsel2_down)), max(-wsel3_up, -wsel0_up))/vdd'
.meas tran din_ff   param='1e15*max(max(max(-din0_up, din0_down), max(-din1_up, din1_down)), max(max(-din2_up, din2_down), max(-din3_up, din3_down)))/vdd'
.meas tran input_ff param='max(max(max(rd_ff, wr_ff), max(first_ff, row_ff)), max(wsel_ff, din_ff))'

.save rd wr first row0 wsel0 din0
.end
