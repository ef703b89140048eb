*------------------------------------------------------------------------------
* sram256.spice  macro top, wiring only
*------------------------------------------------------------------------------
.include write_timer.spice
.include row_decoder.spice
.include wwl_driver.spice
.include array.spice
.include columns.spice
.include word_check.spice

.subckt sram256 CLK RD WR FIRST ROW0 ROW1 ROW2 ROW3 WSEL0 WSEL1 WSEL2 WSEL3
+ DIN0 DIN1 DIN2 DIN3 DOUT0 DOUT1 DOUT2 DOUT3 DONE VDD VWWL_LOW VSS

* timing
XTIMER CLK RD WR FIRST DONE RE PRE_B WDRV WEN HI VDD VSS write_timer

* rows
XDEC   ROW0 ROW1 ROW2 ROW3 RE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS row_decoder
XWWL0   SEL0 WEN HI WWL0 VDD VWWL_LOW VSS wwl_driver
XWWL1   SEL1 WEN HI WWL1 VDD VWWL_LOW VSS wwl_driver
XWWL2   SEL2 WEN HI WWL2 VDD VWWL_LOW VSS wwl_driver
XWWL3   SEL3 WEN HI WWL3 VDD VWWL_LOW VSS wwl_driver
XWWL4   SEL4 WEN HI WWL4 VDD VWWL_LOW VSS wwl_driver
XWWL5   SEL5 WEN HI WWL5 VDD VWWL_LOW VSS wwl_driver
XWWL6   SEL6 WEN HI WWL6 VDD VWWL_LOW VSS wwl_driver
XWWL7   SEL7 WEN HI WWL7 VDD VWWL_LOW VSS wwl_driver
XWWL8   SEL8 WEN HI WWL8 VDD VWWL_LOW VSS wwl_driver
XWWL9   SEL9 WEN HI WWL9 VDD VWWL_LOW VSS wwl_driver
XWWL10  SEL10 WEN HI WWL10 VDD VWWL_LOW VSS wwl_driver
XWWL11  SEL11 WEN HI WWL11 VDD VWWL_LOW VSS wwl_driver
XWWL12  SEL12 WEN HI WWL12 VDD VWWL_LOW VSS wwl_driver
XWWL13  SEL13 WEN HI WWL13 VDD VWWL_LOW VSS wwl_driver
XWWL14  SEL14 WEN HI WWL14 VDD VWWL_LOW VSS wwl_driver
XWWL15  SEL15 WEN HI WWL15 VDD VWWL_LOW VSS wwl_driver

* cells
XARRAY
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array

* column strip, column c holds bit c div 4 of word c mod 4
XCOLUMNS
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 PRE_B RE WDRV
+ RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ VDD VSS columns

* word compare and outputs
XCHECK RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 RE DOUT0 DOUT1 DOUT2 DOUT3 DONE VDD VSS word_check

* control wires
* RE, PRE_B and WDRV run along the column strip in its drawn wiring, so only
* the runs from the timer below the strip remain, about 15 um at 0.2 fF/um.
* RE also runs to the row decoder's corner, about 10 um more. WEN and HI still
* cross the undrawn row side.
XLRE     RE VSS cparasitic c=5f
XLPRE_B  PRE_B VSS cparasitic c=3f
XLWDRV   WDRV VSS cparasitic c=3f
XLWEN    WEN VSS cparasitic c=10f
XLHI     HI VSS cparasitic c=10f
.ends sram256
