* Split-capacitor DAC array, one half on P and its mirror on N
.subckt cap_array P N BS BR DP2 DP1 DP0 DN2 DN1 DN0 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0
+ TN7 TN6 TN5 TN4 TN3 TN2 TN1 TN0 VREFP VREFN AZ VDD VSS

* Units are 4 x 4 um (about 34.5 fF). Each is its own instance so that it draws its own
* mismatch. The kit's MIM card gives sigma(C)/C = 2.8 % um/sqrt(area), 0.70 % for a unit.
* At 3 x 3 um (0.93 %) the MSB groups against Cs alone leave about 1 mV of gain error at
* the 350 mV threshold. Larger units slow the sampling of Vs, because the preamp must hold
* the top plates against the kick of BS, and 5 x 5 um units left 5 mV of sampling error at
* ss_hot. The combined model library that the benches load draws only 0.47 % um/sqrt(area),
* 0.12 % for a unit, so mismatch samples understate the unit spread by a factor of 6.

* P sampling capacitor, 16 units
XCP0 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP1 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP2 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP3 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP4 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP5 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP6 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP7 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP8 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP9 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP10 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP11 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP12 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP13 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP14 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCP15 P BS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P MSB groups
XMP2A P DP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP2B P DP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP2C P DP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP2D P DP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP1A P DP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP1B P DP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMP0A P DP0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTERMP P VREFP sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P bridge and shift units
* The bridge is wider than a unit by about C_X/8, which makes a shift unit weigh 1/9
* of an MSB unit. The width comes from the level-8 error of the array bench on the
* extracted array at tt (-0.005 LSBm at w = 4.06),
* so it changes with the layout.
XBRIDGEP P XP sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4
XSP0 XP TP0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP1 XP TP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP2 XP TP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP3 XP TP3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP4 XP TP4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP5 XP TP5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP6 XP TP6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSP7 XP TP7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N sampling capacitor, 16 units
XCN0 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN1 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN2 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN3 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN4 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN5 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN6 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN7 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN8 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN9 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN10 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN11 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN12 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN13 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN14 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN15 N BR sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N MSB groups
XMN2A N DN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN2B N DN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN2C N DN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN2D N DN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN1A N DN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN1B N DN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN0A N DN0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XTERMN N VREFN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* N bridge and shift units
XBRIDGEN N XN sky130_fd_pr__cap_mim_m3_1 w=4.06 l=4
XSN0 XN TN0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN1 XN TN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN2 XN TN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN3 XN TN3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN4 XN TN4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN5 XN TN5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN6 XN TN6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XSN7 XN TN7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* AZ buffer, minimum size
XAZN1 AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAZP1 AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZN2 AZON AZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAZP2 AZON AZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* X ties
* Minimum width keeps the tie's share of C_X near 0.5 fF. An open tie has both gates
* about 0.85 V beyond off, so only junction leakage is left and minimum length costs
* nothing while keeping the injection small.
XTIEPN XP AZON P VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIEPP XP AZB P VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIENN XN AZON N VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTIENP XN AZB N VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cap_array
