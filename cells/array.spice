*------------------------------------------------------------------------------
* array.spice  16 x 16 8T cells with estimated wire loads
*------------------------------------------------------------------------------
.include bitcell.spice

* one row of 16 cells, column c at the c-th position
.subckt array_row WWL RWL
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS
XC0   WWL RWL WBL0 WBLB0 RBL0 VDD VSS bitcell
XC1   WWL RWL WBL1 WBLB1 RBL1 VDD VSS bitcell
XC2   WWL RWL WBL2 WBLB2 RBL2 VDD VSS bitcell
XC3   WWL RWL WBL3 WBLB3 RBL3 VDD VSS bitcell
XC4   WWL RWL WBL4 WBLB4 RBL4 VDD VSS bitcell
XC5   WWL RWL WBL5 WBLB5 RBL5 VDD VSS bitcell
XC6   WWL RWL WBL6 WBLB6 RBL6 VDD VSS bitcell
XC7   WWL RWL WBL7 WBLB7 RBL7 VDD VSS bitcell
XC8   WWL RWL WBL8 WBLB8 RBL8 VDD VSS bitcell
XC9   WWL RWL WBL9 WBLB9 RBL9 VDD VSS bitcell
XC10  WWL RWL WBL10 WBLB10 RBL10 VDD VSS bitcell
XC11  WWL RWL WBL11 WBLB11 RBL11 VDD VSS bitcell
XC12  WWL RWL WBL12 WBLB12 RBL12 VDD VSS bitcell
XC13  WWL RWL WBL13 WBLB13 RBL13 VDD VSS bitcell
XC14  WWL RWL WBL14 WBLB14 RBL14 VDD VSS bitcell
XC15  WWL RWL WBL15 WBLB15 RBL15 VDD VSS bitcell
.ends array_row

.subckt array
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS

* rows
XR0   WWL0 RWL0
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR1   WWL1 RWL1
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR2   WWL2 RWL2
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR3   WWL3 RWL3
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR4   WWL4 RWL4
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR5   WWL5 RWL5
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR6   WWL6 RWL6
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR7   WWL7 RWL7
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR8   WWL8 RWL8
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR9   WWL9 RWL9
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR10  WWL10 RWL10
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR11  WWL11 RWL11
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR12  WWL12 RWL12
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR13  WWL13 RWL13
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR14  WWL14 RWL14
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row
XR15  WWL15 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS array_row

* word-line wire, 16 cells of 2.2 um on metal at about 0.2 fF/um
XLW0   WWL0 VSS cparasitic c=7f
XLW1   WWL1 VSS cparasitic c=7f
XLW2   WWL2 VSS cparasitic c=7f
XLW3   WWL3 VSS cparasitic c=7f
XLW4   WWL4 VSS cparasitic c=7f
XLW5   WWL5 VSS cparasitic c=7f
XLW6   WWL6 VSS cparasitic c=7f
XLW7   WWL7 VSS cparasitic c=7f
XLW8   WWL8 VSS cparasitic c=7f
XLW9   WWL9 VSS cparasitic c=7f
XLW10  WWL10 VSS cparasitic c=7f
XLW11  WWL11 VSS cparasitic c=7f
XLW12  WWL12 VSS cparasitic c=7f
XLW13  WWL13 VSS cparasitic c=7f
XLW14  WWL14 VSS cparasitic c=7f
XLW15  WWL15 VSS cparasitic c=7f
XLR0   RWL0 VSS cparasitic c=7f
XLR1   RWL1 VSS cparasitic c=7f
XLR2   RWL2 VSS cparasitic c=7f
XLR3   RWL3 VSS cparasitic c=7f
XLR4   RWL4 VSS cparasitic c=7f
XLR5   RWL5 VSS cparasitic c=7f
XLR6   RWL6 VSS cparasitic c=7f
XLR7   RWL7 VSS cparasitic c=7f
XLR8   RWL8 VSS cparasitic c=7f
XLR9   RWL9 VSS cparasitic c=7f
XLR10  RWL10 VSS cparasitic c=7f
XLR11  RWL11 VSS cparasitic c=7f
XLR12  RWL12 VSS cparasitic c=7f
XLR13  RWL13 VSS cparasitic c=7f
XLR14  RWL14 VSS cparasitic c=7f
XLR15  RWL15 VSS cparasitic c=7f

* bit-line wire, 16 cells of 3.2 um on metal at about 0.2 fF/um
XLB0   WBL0 VSS cparasitic c=10f
XLB1   WBL1 VSS cparasitic c=10f
XLB2   WBL2 VSS cparasitic c=10f
XLB3   WBL3 VSS cparasitic c=10f
XLB4   WBL4 VSS cparasitic c=10f
XLB5   WBL5 VSS cparasitic c=10f
XLB6   WBL6 VSS cparasitic c=10f
XLB7   WBL7 VSS cparasitic c=10f
XLB8   WBL8 VSS cparasitic c=10f
XLB9   WBL9 VSS cparasitic c=10f
XLB10  WBL10 VSS cparasitic c=10f
XLB11  WBL11 VSS cparasitic c=10f
XLB12  WBL12 VSS cparasitic c=10f
XLB13  WBL13 VSS cparasitic c=10f
XLB14  WBL14 VSS cparasitic c=10f
XLB15  WBL15 VSS cparasitic c=10f
XLC0   WBLB0 VSS cparasitic c=10f
XLC1   WBLB1 VSS cparasitic c=10f
XLC2   WBLB2 VSS cparasitic c=10f
XLC3   WBLB3 VSS cparasitic c=10f
XLC4   WBLB4 VSS cparasitic c=10f
XLC5   WBLB5 VSS cparasitic c=10f
XLC6   WBLB6 VSS cparasitic c=10f
XLC7   WBLB7 VSS cparasitic c=10f
XLC8   WBLB8 VSS cparasitic c=10f
XLC9   WBLB9 VSS cparasitic c=10f
XLC10  WBLB10 VSS cparasitic c=10f
XLC11  WBLB11 VSS cparasitic c=10f
XLC12  WBLB12 VSS cparasitic c=10f
XLC13  WBLB13 VSS cparasitic c=10f
XLC14  WBLB14 VSS cparasitic c=10f
XLC15  WBLB15 VSS cparasitic c=10f
XLD0   RBL0 VSS cparasitic c=10f
XLD1   RBL1 VSS cparasitic c=10f
XLD2   RBL2 VSS cparasitic c=10f
XLD3   RBL3 VSS cparasitic c=10f
XLD4   RBL4 VSS cparasitic c=10f
XLD5   RBL5 VSS cparasitic c=10f
XLD6   RBL6 VSS cparasitic c=10f
XLD7   RBL7 VSS cparasitic c=10f
XLD8   RBL8 VSS cparasitic c=10f
XLD9   RBL9 VSS cparasitic c=10f
XLD10  RBL10 VSS cparasitic c=10f
XLD11  RBL11 VSS cparasitic c=10f
XLD12  RBL12 VSS cparasitic c=10f
XLD13  RBL13 VSS cparasitic c=10f
XLD14  RBL14 VSS cparasitic c=10f
XLD15  RBL15 VSS cparasitic c=10f
.ends array
