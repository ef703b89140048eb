*------------------------------------------------------------------------------
* sram256.spice  macro top, wiring only
*------------------------------------------------------------------------------
.include write_timer.spice
.include row_decoder.spice
.include wwl_driver.spice
.include array.spice
.include read_column.spice
.include write_column.spice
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

* columns, column c holds bit c div 4 of word c mod 4
XRCOL0   RBL0 PRE_B RE RDATA0 VDD VSS read_column
XRCOL1   RBL1 PRE_B RE RDATA1 VDD VSS read_column
XRCOL2   RBL2 PRE_B RE RDATA2 VDD VSS read_column
XRCOL3   RBL3 PRE_B RE RDATA3 VDD VSS read_column
XRCOL4   RBL4 PRE_B RE RDATA4 VDD VSS read_column
XRCOL5   RBL5 PRE_B RE RDATA5 VDD VSS read_column
XRCOL6   RBL6 PRE_B RE RDATA6 VDD VSS read_column
XRCOL7   RBL7 PRE_B RE RDATA7 VDD VSS read_column
XRCOL8   RBL8 PRE_B RE RDATA8 VDD VSS read_column
XRCOL9   RBL9 PRE_B RE RDATA9 VDD VSS read_column
XRCOL10  RBL10 PRE_B RE RDATA10 VDD VSS read_column
XRCOL11  RBL11 PRE_B RE RDATA11 VDD VSS read_column
XRCOL12  RBL12 PRE_B RE RDATA12 VDD VSS read_column
XRCOL13  RBL13 PRE_B RE RDATA13 VDD VSS read_column
XRCOL14  RBL14 PRE_B RE RDATA14 VDD VSS read_column
XRCOL15  RBL15 PRE_B RE RDATA15 VDD VSS read_column
XWCOL0   RDATA0 DIN0 WSEL0 WDRV WBL0 WBLB0 VDD VSS write_column
XWCOL1   RDATA1 DIN0 WSEL1 WDRV WBL1 WBLB1 VDD VSS write_column
XWCOL2   RDATA2 DIN0 WSEL2 WDRV WBL2 WBLB2 VDD VSS write_column
XWCOL3   RDATA3 DIN0 WSEL3 WDRV WBL3 WBLB3 VDD VSS write_column
XWCOL4   RDATA4 DIN1 WSEL0 WDRV WBL4 WBLB4 VDD VSS write_column
XWCOL5   RDATA5 DIN1 WSEL1 WDRV WBL5 WBLB5 VDD VSS write_column
XWCOL6   RDATA6 DIN1 WSEL2 WDRV WBL6 WBLB6 VDD VSS write_column
XWCOL7   RDATA7 DIN1 WSEL3 WDRV WBL7 WBLB7 VDD VSS write_column
XWCOL8   RDATA8 DIN2 WSEL0 WDRV WBL8 WBLB8 VDD VSS write_column
XWCOL9   RDATA9 DIN2 WSEL1 WDRV WBL9 WBLB9 VDD VSS write_column
XWCOL10  RDATA10 DIN2 WSEL2 WDRV WBL10 WBLB10 VDD VSS write_column
XWCOL11  RDATA11 DIN2 WSEL3 WDRV WBL11 WBLB11 VDD VSS write_column
XWCOL12  RDATA12 DIN3 WSEL0 WDRV WBL12 WBLB12 VDD VSS write_column
XWCOL13  RDATA13 DIN3 WSEL1 WDRV WBL13 WBLB13 VDD VSS write_column
XWCOL14  RDATA14 DIN3 WSEL2 WDRV WBL14 WBLB14 VDD VSS write_column
XWCOL15  RDATA15 DIN3 WSEL3 WDRV WBL15 WBLB15 VDD VSS write_column

* word compare and outputs
XCHECK RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 RE DOUT0 DOUT1 DOUT2 DOUT3 DONE VDD VSS word_check

* control wires across the macro, about 50 um each at 0.2 fF/um
XLRE     RE VSS cparasitic c=10f
XLPRE_B  PRE_B VSS cparasitic c=10f
XLWDRV   WDRV VSS cparasitic c=10f
XLWEN    WEN VSS cparasitic c=10f
XLHI     HI VSS cparasitic c=10f
* column data wires, across four columns each
XLDIN0   DIN0 VSS cparasitic c=5f
XLDIN1   DIN1 VSS cparasitic c=5f
XLDIN2   DIN2 VSS cparasitic c=5f
XLDIN3   DIN3 VSS cparasitic c=5f
XLWSEL0  WSEL0 VSS cparasitic c=5f
XLWSEL1  WSEL1 VSS cparasitic c=5f
XLWSEL2  WSEL2 VSS cparasitic c=5f
XLWSEL3  WSEL3 VSS cparasitic c=5f
.ends sram256
