*------------------------------------------------------------------------------
* write_column.spice  data select and released write bit-line drivers
*------------------------------------------------------------------------------
.include gates.spice

.subckt write_column RDATA DIN CS WDRV WBL WBLB VDD VSS

* data select, new data on the selected column, own read-out elsewhere
XIC   CS   CSB  VDD VSS inv
XTD   DIN  DM CS  CSB VDD VSS tgate
XTR   RDATA DM CSB CS  VDD VSS tgate
XDB   DM   DATAB VDD VSS inv
XDT   DATAB DATA VDD VSS inv

* drivers, released outside WDRV
XIE   WDRV WDRVB VDD VSS inv
* 1.2 um stacks settle 25 fF of bit line within 0.5 ns at ss_cold and pull a
* bit line low against the cell's long-L pull-up with a wide margin (gmid_on_current)
XTP   TP   WDRVB VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XTPD  WBL  DATAB TP   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XTND  WBL  DATAB TN   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XTN   TN   WDRV  VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XBP   BP   WDRVB VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XBPD  WBLB DATA  BP   VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XBND  WBLB DATA  BN   VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XBN   BN   WDRV  VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends write_column
