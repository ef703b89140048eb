*------------------------------------------------------------------------------
* read_column.spice  RBL precharge, keeper, skewed sense and read latch
*------------------------------------------------------------------------------
.include gates.spice

.subckt read_column RBL PRE_B LE RDATA VDD VSS

* precharge
* 0.6 um at 48 uA/um lifts 20 fF of bit line from 0 in about 0.6 ns at
* ss_cold, inside the 1.5 ns before RE at the fastest corner (gmid_on_current)
XPRE  RBL PRE_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* skewed sense inverter, SO rises when RBL falls
* The 6:1 width lifts the DC trip only to 50 to 58% of VDD (0.46 V at
* ss_cold, 0.51 V at ff_hot). In a read of 0 at ss_cold SO reaches VDD/2
* 0.56 ns after RBL passes the trip, when RBL is near 0.19 V, since the PMOS
* has little overdrive just below it (sense_trip)
XSP   SO RBL VDD VDD sg13_lv_pmos w=0.9u  l=0.13u ng=1
XSN   SO RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* keepers
* high side holds a precharged RBL against leakage; at 1 um length it peaks
* at 1.5 uA at ss_cold just above the trip, where the read stack outdrives it
* 6.5 times (5.7 at sf_cold), and it holds off 4.9 nA of column leakage at
* ff_hot (sense_trip)
XKP   RBL SO VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1
* low side holds a discharged RBL, so the sense input is driven in every
* state, standby included
XKN   RBL SO VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1

* read latch, RDATA = Q, open while LE is high
XILE  LE LEB VDD VSS inv
* RDATA drives one write-column pass gate and one word-mux NAND, so the
* minimum inverter serves
XLAT  SO LE LEB RDATA VDD VSS latchn wn=0.3u wp=0.6u
.ends read_column
