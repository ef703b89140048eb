*------------------------------------------------------------------------------
* write_timer.spice  read and write phase timing from the clock
*------------------------------------------------------------------------------
.include gates.spice

.subckt write_timer CLK RD WR FIRST DONE RE PRE_B WDRV WEN HI VDD VSS

* clock buffers
* CLKI drives three delay stages and two NAND3s, so it is twice the minimum
XC1   CLK  CLKB VDD VSS inv
XC2   CLKB CLKI VDD VSS inv wn=0.6u wp=1.2u

* RE delay line, one NMOS-limited stage
* L = 1 um on a 1.5 x 1.5 um gate load spreads 1.6 times from tt to ss_cold
* (delay, nmos_limited rows). In the macro RE rises 1.8 ns after CLK at ff,
* 0.95 V, 0 C and 4.0 ns after it at ss_cold (read bench)
XR1   CLKI R1  VDD VSS nstage length=1u capw=1.5u capl=1.5u
XR2   R1   CLKD VDD VSS inv

* read enable and precharge
* RE drives 16 RWL gates, 16 read latches and the word latches, about 80 fF;
* the chain tapers by about three a stage, near the FO4 optimum (delay, fo4 rows)
XRA   CLKI CLKD RD REN VDD VSS nand3
XRB   REN  RE1 VDD VSS inv wn=0.6u wp=1.2u
XRC   RE1  RE2 VDD VSS inv wn=0.9u wp=1.8u
XRD   RE2  RE  VDD VSS inv wn=2.4u wp=4.8u
* PRE_B low from CLK rise to RE rise, onto 16 precharge gates and wire, about
* 40 fF, so two stages after the NAND3
XPA   CLKI R1 RD PRN VDD VSS nand3
XPB   PRN  PR1 VDD VSS inv wn=0.6u wp=1.2u
XPC   PR1  PRE_B VDD VSS inv wn=1.2u wp=2.4u

* write request, W = WR and (FIRST or not DONE)
XF1   FIRST FB VDD VSS inv
XF2   FB DONE FD VDD VSS nand2
XF3   WR FD WN VDD VSS nand2
XF4   WN W VDD VSS inv

* write request of the last write phase
* W is latched while CLK is low, so the hold below only extends a WDRV that
* the write phase turned on. Taken live, W would start WDRV when FIRST rises
* after CLK rise, and end it before WWL falls when WR drops after a pulse.
* The minimum latch drives one NAND2 input
XH0   WN CLKB CLKI WL VDD VSS latchn

* WDRV hold, stays high past CLK rise until the word line has fallen, which
* takes up to 1.2 ns at tt; L = 1 um on 1.1 x 1.1 um (delay, nmos_limited rows)
XH1   CLKI H1 VDD VSS nstage length=1u capw=1.1u capl=1.1u
XH2   H1 H1B VDD VSS inv
XH3   H1B H1T VDD VSS inv
XH4   WL H1T WDN VDD VSS nand2
* WDRV loads the column strip, 106 fF at ss_cold (rail_loads), tapered as RE
XH5   WDN WD1 VDD VSS inv wn=0.6u wp=1.2u
XH6   WD1 WD2 VDD VSS inv wn=0.9u wp=1.8u
XH7   WD2 WDRV VDD VSS inv wn=2.4u wp=4.8u

* WEN start, after the bit lines have settled
* WDRV itself rises 1.2 ns after CLK fall at tt, through the latch and its
* taper, and the write column's bit lines take up to 1.15 ns more at ss_cold
* (column bench). L = 3 um on 0.8 x 0.8 um puts WEN rise 1.5 to 2.0 ns after
* WDRV rise, 0.9 to 1.3 ns after the bit lines settle at every corner.
XE1   CLKB E1 VDD VSS nstage length=3u capw=0.8u capl=0.8u
XE2   E1 E1B VDD VSS inv

* short pulse end, t_short after WEN start
* one NMOS-limited stage, L = 1 um on 2 x 2 um, so the pulse lengthens with
* slow NMOS (delay, nmos_limited rows). The short WEN pulse is 3.6 ns at
* sf_cold, 4.6 ns at ss_cold and 2.1 ns at ff, 0.95 V, 0 C (write_mc bench)
XS1   E1B S1 VDD VSS nstage length=1u capw=2.0u capl=2.0u
XS2   S1 SE VDD VSS inv
XS5   FIRST SE SX VDD VSS nand2

* WEN, full phase unless FIRST
* WEN loads 16 word-line drivers and the wire, about 85 fF, tapered as RE
XW1   W E1B CLKB SX WEN0 VDD VSS nand4
XW2   WEN0 WE1 VDD VSS inv wn=0.6u wp=1.2u
XW3   WE1 WE2 VDD VSS inv wn=0.9u wp=1.8u
XW4   WE2 WEN VDD VSS inv wn=2.4u wp=4.8u

* HI, VDD rail from the second write cycle on
* HI loads 16 drivers, about 45 fF, and has the whole read phase to settle
XI1   FIRST HI0 VDD VSS inv
XI2   HI0 HI1 VDD VSS inv wn=0.6u wp=1.2u
XI3   HI1 HI VDD VSS inv wn=1.2u wp=2.4u
.ends write_timer
