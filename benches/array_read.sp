array_read: far-cell read on the drawn array, RWL rise to sense output
*------------------------------------------------------------------------------
* array_read.sp  far-cell read through the extracted array
*------------------------------------------------------------------------------
* Cell row 15, column 15 holds 0 and the rest of its column holds 1. The row
* decoder's RWL driver sits at the column 0 end of RWL15 and a read column at
* the row 0 end of RBL15, so the cell read is the farthest from both. RBL15 is
* precharged until 2 ns, and the word line rises at 3 ns. The access time runs
* from RWL15 at the driver to the sense output, both at half the supply. The
* extraction holds capacitance only, so the far position adds no wire RC.

.include ../cells/read_column.spice

VDD   vdd        0 {vdd}
VPRE  pre_source 0 PWL(0 0 1.9n 0 2n {vdd})
VRG   rg_source  0 PWL(0 {vdd} 2.9n {vdd} 3n 0)
RPRE  pre_source pre_b 1k
RRG   rg_source  rg    1k

* decoder's RWL driver and one read column, latch open
XDRV  rg rwl15 vdd 0 inv wn=0.6u wp=1.2u
XRCOL rbl15 pre_b vdd rdata vdd 0 read_column

* other word lines held low, write bit lines high, other read bit lines at VDD
XDUT  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl15
+ vdd 0 array

* column 15
.ic v(xdut.xr0.xc15.q)={vdd} v(xdut.xr0.xc15.qb)=0
.ic v(xdut.xr1.xc15.q)={vdd} v(xdut.xr1.xc15.qb)=0
.ic v(xdut.xr2.xc15.q)={vdd} v(xdut.xr2.xc15.qb)=0
.ic v(xdut.xr3.xc15.q)={vdd} v(xdut.xr3.xc15.qb)=0
.ic v(xdut.xr4.xc15.q)={vdd} v(xdut.xr4.xc15.qb)=0
.ic v(xdut.xr5.xc15.q)={vdd} v(xdut.xr5.xc15.qb)=0
.ic v(xdut.xr6.xc15.q)={vdd} v(xdut.xr6.xc15.qb)=0
.ic v(xdut.xr7.xc15.q)={vdd} v(xdut.xr7.xc15.qb)=0
.ic v(xdut.xr8.xc15.q)={vdd} v(xdut.xr8.xc15.qb)=0
.ic v(xdut.xr9.xc15.q)={vdd} v(xdut.xr9.xc15.qb)=0
.ic v(xdut.xr10.xc15.q)={vdd} v(xdut.xr10.xc15.qb)=0
.ic v(xdut.xr11.xc15.q)={vdd} v(xdut.xr11.xc15.qb)=0
.ic v(xdut.xr12.xc15.q)={vdd} v(xdut.xr12.xc15.qb)=0
.ic v(xdut.xr13.xc15.q)={vdd} v(xdut.xr13.xc15.qb)=0
.ic v(xdut.xr14.xc15.q)={vdd} v(xdut.xr14.xc15.qb)=0
.ic v(xdut.xr15.xc15.q)=0 v(xdut.xr15.xc15.qb)={vdd}
.ic v(rbl15)={vdd}

.options acct klu method=gear
.tran 0.02n 8n

.control
save vdd rg rwl15 rbl15 xrcol.so
run
rusage time tranpoints

meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran rwl_rise when v(rwl15)=$&half rise=1
meas tran so_rise when v(xrcol.so)=$&half rise=1
meas tran rbl_end find v(rbl15) at=8n
let access_ns = (so_rise - rwl_rise) * 1e9
let rbl_end_v = rbl_end
print access_ns rbl_end_v
.endc
.end
