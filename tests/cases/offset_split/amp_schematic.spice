* Small amplifier for the finger grouping
.subckt amp VDD VSS INP INN OUTP OUTN BIAS
* input pair
XMINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail
XMTAIL TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
* diode-connected, a quarter of the branch
XMLP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCAP OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends amp
