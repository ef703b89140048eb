*------------------------------------------------------------------------------
* wwl_driver.spice  two-rail write word-line driver with row latch
*------------------------------------------------------------------------------
.include gates.spice

.subckt wwl_driver SEL WEN HI WWL VDD VWWL_LOW VSS

* local complements
XIW   WEN WENB VDD VSS inv
XIH   HI  HIB  VDD VSS inv

* row-select latch, open only while WEN is low so a new address never
* reaches a raised word line
XL    SEL WENB WEN SELB VDD VSS latchn
XLS   SELB SELL VDD VSS inv

* rail choice
* HI must be stable while WEN is high, or PHB and PLB can be low together
* and short VDD to VWWL_LOW. HI follows FIRST, which changes only in the
* input window after CLK rise, while WEN is low. After a VDD pulse WEN is
* still high then, so this holds only because FIRST keeps its value through
* the next cycle (datasheet, section 3).
XGD   SELL WEN     GB  VDD VSS nand2
XGH   SELL WEN HI  PHB VDD VSS nand3
XGL   SELL WEN HIB PLB VDD VSS nand3

* output stage, both pull-ups in the n-well at VDD
* VDD pull-up: 1.0 um at 48 uA/um lifts 18 fF of word line in about 0.3 ns at ss_cold (gmid_on_current)
XPH   WWL PHB VDD      VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* VWWL_LOW pull-up: only about 0.2 V of overdrive at ss_cold, so 2 um brings
* the line within 20 mV of the rail well inside half of t_short (gmid_pmos)
XPL   WWL PLB VWWL_LOW VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
* pull-down: 0.6 um at 88 uA/um discharges the line in about 0.3 ns at ss_cold (gmid_on_current)
XNW   WWL GB  VSS      VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends wwl_driver
