* The cells of a small bench
* amp, extracted by Magic
.subckt amp VDD VSS INP INN OUTP OUTN BIAS
X0 OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1.5 l=0.5
X1 tail INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.6 as=0.2 ps=1.8 w=1.5 l=0.5
X2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.4 ps=3.6
+ w=1.5 l=0.5
X3 tail INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.6 as=0.2 ps=1.8 w=1.5 l=0.5
X4 VSS BIAS tail VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X5 VDD OUTP OUTP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=2
X6 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=2
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.6 as=0 ps=0 w=1.5 l=0.5
X8 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cw0 OUTP VSS 1.5e-15
Cw1 OUTN VSS 1.2e-15
Cw2 INP OUTN 0.3f
Cw3 OUTP OUTN 0.5e-15
Cw4 INP BIAS 0.25e-15
Cw5 INN BIAS 0.2e-15
.ends amp
