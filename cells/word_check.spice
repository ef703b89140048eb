*------------------------------------------------------------------------------
* word_check.spice  word mux, write compare and output latches
*------------------------------------------------------------------------------
.include gates.spice

.subckt word_check
+ RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7
+ RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15
+ CS0 CS1 CS2 CS3 DIN0 DIN1 DIN2 DIN3 LE DOUT0 DOUT1 DOUT2 DOUT3 DONE VDD VSS

* word mux, static NAND-NAND so no node floats when no CS is high
* bit b of word w is column 4b + w; the NAND2s are minimum to keep the
* RDATA load small, and the NAND4 pull-down is doubled for its four-high stack
XM00  RDATA0  CS0 K00 VDD VSS nand2 wn=0.3u wp=0.3u
XM01  RDATA1  CS1 K01 VDD VSS nand2 wn=0.3u wp=0.3u
XM02  RDATA2  CS2 K02 VDD VSS nand2 wn=0.3u wp=0.3u
XM03  RDATA3  CS3 K03 VDD VSS nand2 wn=0.3u wp=0.3u
XW0   K00 K01 K02 K03 MT0 VDD VSS nand4 wn=0.6u wp=0.3u
XM10  RDATA4  CS0 K10 VDD VSS nand2 wn=0.3u wp=0.3u
XM11  RDATA5  CS1 K11 VDD VSS nand2 wn=0.3u wp=0.3u
XM12  RDATA6  CS2 K12 VDD VSS nand2 wn=0.3u wp=0.3u
XM13  RDATA7  CS3 K13 VDD VSS nand2 wn=0.3u wp=0.3u
XW1   K10 K11 K12 K13 MT1 VDD VSS nand4 wn=0.6u wp=0.3u
XM20  RDATA8  CS0 K20 VDD VSS nand2 wn=0.3u wp=0.3u
XM21  RDATA9  CS1 K21 VDD VSS nand2 wn=0.3u wp=0.3u
XM22  RDATA10 CS2 K22 VDD VSS nand2 wn=0.3u wp=0.3u
XM23  RDATA11 CS3 K23 VDD VSS nand2 wn=0.3u wp=0.3u
XW2   K20 K21 K22 K23 MT2 VDD VSS nand4 wn=0.6u wp=0.3u
XM30  RDATA12 CS0 K30 VDD VSS nand2 wn=0.3u wp=0.3u
XM31  RDATA13 CS1 K31 VDD VSS nand2 wn=0.3u wp=0.3u
XM32  RDATA14 CS2 K32 VDD VSS nand2 wn=0.3u wp=0.3u
XM33  RDATA15 CS3 K33 VDD VSS nand2 wn=0.3u wp=0.3u
XW3   K30 K31 K32 K33 MT3 VDD VSS nand4 wn=0.6u wp=0.3u

* per-bit compare, X high where read-out and DIN differ
XMB0  MT0 MB0 VDD VSS inv
XMB1  MT1 MB1 VDD VSS inv
XMB2  MT2 MB2 VDD VSS inv
XMB3  MT3 MB3 VDD VSS inv
XDB0  DIN0 DB0 VDD VSS inv
XDB1  DIN1 DB1 VDD VSS inv
XDB2  DIN2 DB2 VDD VSS inv
XDB3  DIN3 DB3 VDD VSS inv
XA0   MT0 X0 DB0 DIN0 VDD VSS tgate
XB0   MB0 X0 DIN0 DB0 VDD VSS tgate
XA1   MT1 X1 DB1 DIN1 VDD VSS tgate
XB1   MB1 X1 DIN1 DB1 VDD VSS tgate
XA2   MT2 X2 DB2 DIN2 VDD VSS tgate
XB2   MB2 X2 DIN2 DB2 VDD VSS tgate
XA3   MT3 X3 DB3 DIN3 VDD VSS tgate
XB3   MB3 X3 DIN3 DB3 VDD VSS tgate

* any bit differs
XNA   X0 X1 XL VDD VSS nor2
XNB   X2 X3 XH VDD VSS nor2
XAN   XL XH ANY VDD VSS nand2

* output latches, open while LE is high
XILE  LE LEB VDD VSS inv
* 0.6/1.2 um outputs drive the pin wire and the controller's input
XL0   MB0 LE LEB DOUT0 VDD VSS latchn wn=0.6u wp=1.2u
XL1   MB1 LE LEB DOUT1 VDD VSS latchn wn=0.6u wp=1.2u
XL2   MB2 LE LEB DOUT2 VDD VSS latchn wn=0.6u wp=1.2u
XL3   MB3 LE LEB DOUT3 VDD VSS latchn wn=0.6u wp=1.2u
XLD   ANY LE LEB DONE  VDD VSS latchn wn=0.6u wp=1.2u
.ends word_check
