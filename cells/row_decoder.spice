*------------------------------------------------------------------------------
* row_decoder.spice  static 4-to-16 row decoder with RWL drivers
*------------------------------------------------------------------------------
.include gates.spice

.subckt row_decoder A0 A1 A2 A3 RE
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS

* address input buffers
* minimum inverters: each pin sees one gate pair behind the source impedance
XIA0  A0  A0B VDD VSS inv
XIA1  A1  A1B VDD VSS inv
XIA2  A2  A2B VDD VSS inv
XIA3  A3  A3B VDD VSS inv
* true copies drive four predecoder gates each
XTA0  A0B A0T VDD VSS inv
XTA1  A1B A1T VDD VSS inv
XTA2  A2B A2T VDD VSS inv
XTA3  A3B A3T VDD VSS inv

* low predecoder, active-low lines
* each line fans out to four NOR2 gates, so the default NAND2 serves
XPL0  A0B A1B PL0 VDD VSS nand2
XPL1  A0T A1B PL1 VDD VSS nand2
XPL2  A0B A1T PL2 VDD VSS nand2
XPL3  A0T A1T PL3 VDD VSS nand2

* high predecoder, active-low lines
XPH0  A2B A3B PH0 VDD VSS nand2
XPH1  A2T A3B PH1 VDD VSS nand2
XPH2  A2B A3T PH2 VDD VSS nand2
XPH3  A2T A3T PH3 VDD VSS nand2

* row select, SEL high for the addressed row
* NOR2 with 1.2 um PMOS in series matches the 0.3 um NMOS pull-down
XS0   PL0 PH0 SEL0  VDD VSS nor2
XS1   PL1 PH0 SEL1  VDD VSS nor2
XS2   PL2 PH0 SEL2  VDD VSS nor2
XS3   PL3 PH0 SEL3  VDD VSS nor2
XS4   PL0 PH1 SEL4  VDD VSS nor2
XS5   PL1 PH1 SEL5  VDD VSS nor2
XS6   PL2 PH1 SEL6  VDD VSS nor2
XS7   PL3 PH1 SEL7  VDD VSS nor2
XS8   PL0 PH2 SEL8  VDD VSS nor2
XS9   PL1 PH2 SEL9  VDD VSS nor2
XS10  PL2 PH2 SEL10 VDD VSS nor2
XS11  PL3 PH2 SEL11 VDD VSS nor2
XS12  PL0 PH3 SEL12 VDD VSS nor2
XS13  PL1 PH3 SEL13 VDD VSS nor2
XS14  PL2 PH3 SEL14 VDD VSS nor2
XS15  PL3 PH3 SEL15 VDD VSS nor2

* read word line gating
XG0   SEL0  RE RG0  VDD VSS nand2
XG1   SEL1  RE RG1  VDD VSS nand2
XG2   SEL2  RE RG2  VDD VSS nand2
XG3   SEL3  RE RG3  VDD VSS nand2
XG4   SEL4  RE RG4  VDD VSS nand2
XG5   SEL5  RE RG5  VDD VSS nand2
XG6   SEL6  RE RG6  VDD VSS nand2
XG7   SEL7  RE RG7  VDD VSS nand2
XG8   SEL8  RE RG8  VDD VSS nand2
XG9   SEL9  RE RG9  VDD VSS nand2
XG10  SEL10 RE RG10 VDD VSS nand2
XG11  SEL11 RE RG11 VDD VSS nand2
XG12  SEL12 RE RG12 VDD VSS nand2
XG13  SEL13 RE RG13 VDD VSS nand2
XG14  SEL14 RE RG14 VDD VSS nand2
XG15  SEL15 RE RG15 VDD VSS nand2

* RWL drivers
* 0.6/1.2 um drives 16 read-access gates plus 8 fF of wire in about one FO4 (delay)
XD0   RG0  RWL0  VDD VSS inv wn=0.6u wp=1.2u
XD1   RG1  RWL1  VDD VSS inv wn=0.6u wp=1.2u
XD2   RG2  RWL2  VDD VSS inv wn=0.6u wp=1.2u
XD3   RG3  RWL3  VDD VSS inv wn=0.6u wp=1.2u
XD4   RG4  RWL4  VDD VSS inv wn=0.6u wp=1.2u
XD5   RG5  RWL5  VDD VSS inv wn=0.6u wp=1.2u
XD6   RG6  RWL6  VDD VSS inv wn=0.6u wp=1.2u
XD7   RG7  RWL7  VDD VSS inv wn=0.6u wp=1.2u
XD8   RG8  RWL8  VDD VSS inv wn=0.6u wp=1.2u
XD9   RG9  RWL9  VDD VSS inv wn=0.6u wp=1.2u
XD10  RG10 RWL10 VDD VSS inv wn=0.6u wp=1.2u
XD11  RG11 RWL11 VDD VSS inv wn=0.6u wp=1.2u
XD12  RG12 RWL12 VDD VSS inv wn=0.6u wp=1.2u
XD13  RG13 RWL13 VDD VSS inv wn=0.6u wp=1.2u
XD14  RG14 RWL14 VDD VSS inv wn=0.6u wp=1.2u
XD15  RG15 RWL15 VDD VSS inv wn=0.6u wp=1.2u
.ends row_decoder
