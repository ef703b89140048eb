* The cells of bench case
* columns, extracted by Magic
.subckt columns RBL0 WDRV VDD VSS
X0 a WDRV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 WDRV VSS 1.5f
.ends
* array, extracted by Magic
.subckt array RBL0 VDD VSS
X0 RBL0 b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt write_timer CLK RE VDD VSS
X1 RE CLK VDD VSS inv
.ends
