* The cells of bench read
* array, extracted by Magic
.subckt array WWL5 RWL5 WBL1 WBLB1 RBL1 VDD VSS
X0 xr5_xc1_q xr5_xc1_qb VDD VDD sg13_lv_pmos ad=0.105p pd=1.4u as=60f ps=0.8u w=0.15u l=0.3u
X1 RBL1 RWL5 xr5_xc1_rn VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 WWL5 VSS 1.234f
Cw1 WBL1 WBLB1 2.5e-16
Cw2 xr5_xc1_q VSS 0.1p
C3 RBL1 VSS 7f
.ends array

* read_column
.subckt read_column RBL PRE_B SO VDD VSS
XP RBL PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Cw9 RBL VSS 3f
CLOAD SO VSS 2f
XLOAD SO VSS cparasitic c=5f
.ends read_column
