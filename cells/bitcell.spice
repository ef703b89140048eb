*------------------------------------------------------------------------------
* bitcell.spice  8T cell with decoupled read stack
*------------------------------------------------------------------------------
.subckt bitcell WWL RWL WBL WBLB RBL VDD VSS

* storage core
* pull-up weakened by length, not the access widened: at sf_cold with the
* access gate at VWWL_LOW the cell flips in 0.38 ns at L = 0.3 um and not at
* all at L = 0.13 um (write_margin_sf_cold)
XPU   Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPUB  QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
* pull-down 1.5 x access keeps hold stiff; L = 0.13 um leaks least, 3 nA/um
* against 21 nA/um at 0.3 um (ioff_ff_hot)
XPD   Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPDB  QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* write access
* 0.20 um passes the write at 0.71 V on the gate (write_margin_sf_cold)
XAX   WBL  WWL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XAXB  WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* read stack, RBL discharges when Q = 0
* 0.30 um each, 88 uA/um at ss_cold, discharges 20 fF by 0.4 V in about 0.6 ns (gmid_on_current)
XRA   RBL RWL RN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRD   RN  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends bitcell
