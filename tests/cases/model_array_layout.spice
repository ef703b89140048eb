* flat extraction of a two-cell array, as signoff hands it to a command bench
.subckt array WWL5 RWL5 WBL1 WBLB1 WBL2 WBLB2 RBL1 RBL2 VDD VSS
X0 xr5_xc1_q xr5_xc1_qb VDD VDD sg13_lv_pmos ad=0.105p pd=1.4u as=60f ps=0.8u w=0.15u l=0.3u
X1 xr5_xc1_qb xr5_xc1_q VDD VDD sg13_lv_pmos w=0.15u l=0.3u
X2 xr5_xc1_q xr5_xc1_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X3 xr5_xc1_qb xr5_xc1_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 xr5_xc1_q WWL5 WBL1 VSS sg13_lv_nmos w=0.2u l=0.13u
X5 xr5_xc1_qb WWL5 WBLB1 VSS sg13_lv_nmos w=0.2u l=0.13u
X6 RBL1 RWL5 xr5_xc1_rn VSS sg13_lv_nmos w=0.3u l=0.13u
X7 xr5_xc1_rn xr5_xc1_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X8 xr5_xc2_q xr5_xc2_qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u
+ ad=0.105p
Cw0 WWL5 VSS 1.2f
Cw1 WBL1 WBLB1 0.4f
Cw2 xr5_xc2_q VSS 0.1f
.ends array

.subckt inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends inv
