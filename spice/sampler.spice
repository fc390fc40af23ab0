* CDS sampler: Vs onto BS, Vr onto BR, BS-BR short for conversion
.subckt sampler VDD VSS COL SHS SHR CDS BS BR

* SHS buffer, logic level in, VDD swing out
XSHSN1 SHS_X SHS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHSP1 SHS_X SHS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHSN2 SHS_ON SHS_X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHSP2 SHS_ON SHS_X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SHR buffer
XSHRN1 SHR_X SHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHRP1 SHR_X SHR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSHRN2 SHR_ON SHR_X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHRP2 SHR_ON SHR_X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CDS buffer
XCDSN1 CDS_X CDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDSP1 CDS_X CDS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCDSN2 CDS_ON CDS_X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDSP2 CDS_ON CDS_X VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Vs switch: lvt pair so both halves conduct over 0.5 to 1.2 V at every corner
* Three times the minimum width gives at most 13 kohm over the column range (ss_cold),
* so Ron x Cs stays near 13 ns with the 5 x 5 um units (Cs about 0.9 pF).
XSN BS SHS_ON COL VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XSP BS SHS_X COL VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Vs dummies, half width, on the opposite phase
* Both halves of the gate dump charge on BS that falls with Vs, so their level-dependent
* parts add instead of cancelling, and without the dummies the sampled x comes out about
* 0.2 % large at tt. Each dummy takes back about half its partner's channel charge at the
* release.
XSND BS SHS_X BS VSS sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XSPD BS SHS_ON BS VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* Vr switch and dummies, a copy of the Vs ones so both plates take the same charge
XRN BR SHR_ON COL VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRP BR SHR_X COL VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XRND BR SHR_X BR VSS sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XRPD BR SHR_ON BR VDD sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* bottom-plate short, as wide as the plate switches so the short settles before the first strobe
XCN BS CDS_ON BR VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XCP BS CDS_X BR VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends sampler
