*------------------------------------------------------------------------------
* gates.spice  static gates shared by the periphery blocks
*------------------------------------------------------------------------------
* Sizes are set at each instance, with the reason there. The defaults are the
* minimum inverter of the delay table (NMOS 0.3/0.13, PMOS 0.6/0.13), whose
* PMOS is twice as wide because it carries about half the current per um
* (gmid_on_current).

.subckt inv A Y VDD VSS wn=0.3u wp=0.6u
XN  Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP  Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends inv

.subckt nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XNA Y  A N1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB N1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nand2

.subckt nand3 A B C Y VDD VSS wn=0.9u wp=0.6u
XNA Y  A N1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB N1 B N2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNC N2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPC Y  C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nand3

.subckt nand4 A B C D Y VDD VSS wn=1.2u wp=0.6u
XNA Y  A N1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB N1 B N2  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNC N2 C N3  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XND N3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPC Y  C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPD Y  D VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nand4

.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XNA Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNB Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA P1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPB Y  B P1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends nor2

* transmission gate, on while EN is high
.subckt tgate A Y EN ENB VDD VSS wn=0.3u wp=0.3u
XN  A EN  Y VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP  A ENB Y VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tgate

* tristate inverter, drives Y while EN is high
.subckt tinv A Y EN ENB VDD VSS wn=0.3u wp=0.6u
XNA Y  A  N1  VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XNE N1 EN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XPA Y  A  P1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XPE P1 ENB VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends tinv

* inverting latch, Y = not D while EN is high, held while EN is low
.subckt latchn D EN ENB Y VDD VSS wn=0.3u wp=0.6u
XT  D  X  EN  ENB VDD VSS tgate
XO  X  Y  VDD VSS inv wn={wn} wp={wp}
* keeper is minimum so the pass gate overrides it
XK  Y  X  ENB EN  VDD VSS tinv wn=0.15u wp=0.15u
.ends latchn

* delay stage, slow fall set by one long NMOS, fast reset by the PMOS
.subckt nstage A Y VDD VSS length=1u capw=2u capl=2u
XN  Y A VSS VSS sg13_lv_nmos w=0.15u l={length} ng=1
XP  Y A VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
* gate-oxide load
XC  VSS Y VSS VSS sg13_lv_nmos w={capw} l={capl} ng=1
.ends nstage
