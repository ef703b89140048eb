*------------------------------------------------------------------------------
* columns.spice  column strip, 16 tiles on the array's pitch
*------------------------------------------------------------------------------
.include column.spice

* Tile c taps WSEL[c mod 4] and DIN[c div 4] from the tracks that run along
* the strip, so column c holds bit c div 4 of word c mod 4.
.subckt columns
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ WSEL0 WSEL1 WSEL2 WSEL3 DIN0 DIN1 DIN2 DIN3 PRE_B RE WDRV
+ RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ VDD VSS
XCOL0   RBL0 WBL0 WBLB0 PRE_B RE WSEL0 DIN0 WDRV RDATA0 VDD VSS column
XCOL1   RBL1 WBL1 WBLB1 PRE_B RE WSEL1 DIN0 WDRV RDATA1 VDD VSS column
XCOL2   RBL2 WBL2 WBLB2 PRE_B RE WSEL2 DIN0 WDRV RDATA2 VDD VSS column
XCOL3   RBL3 WBL3 WBLB3 PRE_B RE WSEL3 DIN0 WDRV RDATA3 VDD VSS column
XCOL4   RBL4 WBL4 WBLB4 PRE_B RE WSEL0 DIN1 WDRV RDATA4 VDD VSS column
XCOL5   RBL5 WBL5 WBLB5 PRE_B RE WSEL1 DIN1 WDRV RDATA5 VDD VSS column
XCOL6   RBL6 WBL6 WBLB6 PRE_B RE WSEL2 DIN1 WDRV RDATA6 VDD VSS column
XCOL7   RBL7 WBL7 WBLB7 PRE_B RE WSEL3 DIN1 WDRV RDATA7 VDD VSS column
XCOL8   RBL8 WBL8 WBLB8 PRE_B RE WSEL0 DIN2 WDRV RDATA8 VDD VSS column
XCOL9   RBL9 WBL9 WBLB9 PRE_B RE WSEL1 DIN2 WDRV RDATA9 VDD VSS column
XCOL10  RBL10 WBL10 WBLB10 PRE_B RE WSEL2 DIN2 WDRV RDATA10 VDD VSS column
XCOL11  RBL11 WBL11 WBLB11 PRE_B RE WSEL3 DIN2 WDRV RDATA11 VDD VSS column
XCOL12  RBL12 WBL12 WBLB12 PRE_B RE WSEL0 DIN3 WDRV RDATA12 VDD VSS column
XCOL13  RBL13 WBL13 WBLB13 PRE_B RE WSEL1 DIN3 WDRV RDATA13 VDD VSS column
XCOL14  RBL14 WBL14 WBLB14 PRE_B RE WSEL2 DIN3 WDRV RDATA14 VDD VSS column
XCOL15  RBL15 WBL15 WBLB15 PRE_B RE WSEL3 DIN3 WDRV RDATA15 VDD VSS column
.ends columns
