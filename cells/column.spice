*------------------------------------------------------------------------------
* column.spice  column tile, read column above write column
*------------------------------------------------------------------------------
.include read_column.spice
.include write_column.spice

* RBL, WBL and WBLB enter at the upper edge; RDATA runs inside the tile from
* the read latch to the data select and leaves at the lower edge
.subckt column RBL WBL WBLB PRE_B LE CS DIN WDRV RDATA VDD VSS
XREAD   RBL PRE_B LE RDATA VDD VSS read_column
XWRITE  RDATA DIN CS WDRV WBL WBLB VDD VSS write_column
.ends column
