* schematic two-row array built of rows and cells
.subckt bitcell WWL RWL WBL WBLB RBL VDD VSS
XPU   Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPUB  QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPD   Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPDB  QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XAX   WBL  WWL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XAXB  WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XRA   RBL RWL RN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRD   RN  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends bitcell

.subckt array_row WWL RWL WBL0 WBLB0 WBL1 WBLB1 RBL0 RBL1 VDD VSS
XC0   WWL RWL WBL0 WBLB0 RBL0 VDD VSS bitcell
XC1   WWL RWL WBL1 WBLB1 RBL1 VDD VSS bitcell
.ends array_row

.subckt array WWL4 WWL5 RWL4 RWL5
+ WBL0 WBLB0 WBL1 WBLB1 RBL0 RBL1 VDD VSS
XR4   WWL4 RWL4 WBL0 WBLB0 WBL1 WBLB1 RBL0 RBL1 VDD VSS array_row
XR5   WWL5 RWL5 WBL0 WBLB0 WBL1 WBLB1 RBL0 RBL1 VDD VSS array_row
* estimated wire loads
XLWWL4 WWL4 VSS cparasitic c=7f
XLWWL5 WWL5 VSS cparasitic c=7f
.ends array
