* Column bias reference
.subckt bias VDD VSS IBIAS VBP

* reference diode, 0.25 uA from the bench; its gate line is the VBN of every nfet sink
* Two L = 4 halves in series, about W/L = 1/16, give the W/L = 1/4 sinks their 1 uA density.
* Halves of the sinks' own length keep the mirror in the same model bin,
* where a single L = 8 device moved the preamp gain from 12.4 to 13.9.
XMREF IBIAS IBIAS REF_MID VSS sky130_fd_pr__nfet_01v8 w=0.545 l=4 ad=0.158 as=0.158 pd=1.67 ps=1.67
XMREF2 REF_MID IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.545 l=4 ad=0.158 as=0.158 pd=1.67 ps=1.67

* pfet reference, about 0.13 uA into an lvt diode
* Both stacks keep L = 4 segments for the same reason. The diode keeps the current
* density of a W = 1 device at 0.5 uA, so VBP sits where the loads expect it.
XMPB VBP IBIAS PB_MID1 VSS sky130_fd_pr__nfet_01v8 w=0.54 l=4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XMPB2 PB_MID1 IBIAS PB_MID2 VSS sky130_fd_pr__nfet_01v8 w=0.54 l=4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XMPB3 PB_MID2 IBIAS PB_MID3 VSS sky130_fd_pr__nfet_01v8 w=0.54 l=4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XMPB4 PB_MID3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=4 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
XMPD VBP VBP PD_MID VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD2 PD_MID VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
