*------------------------------------------------------------------------------
* bitcell.spice  8T cell with decoupled read stack
*------------------------------------------------------------------------------
.subckt bitcell WWL RWL WBL WBLB RBL VDD VSS

* storage core
* pull-up weakened by length, not the access widened: at sf_cold with the
* access gate at VWWL_LOW the write margin table gives a flip in about 0.3 ns
* at L = 0.3 um and no flip at all at L = 0.13 um (write_margin_sf_cold)
XPU   Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XPUB  QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
* pull-down 1.5 x access keeps hold stiff; min L leaks less than long L here (ioff_ff_hot)
XPD   Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XPDB  QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* write access
* 0.20 um passes the write at 0.71 V on the gate (write_margin_sf_cold)
XAX   WBL  WWL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
XAXB  WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1

* read stack, RBL discharges when Q = 0
* 0.30 um each discharges 20 fF by 0.4 V in well under 1 ns at ss_cold (gmid_nmos)
XRA   RBL RWL RN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XRD   RN  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends bitcell
