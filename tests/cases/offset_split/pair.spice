* Resistor-loaded pair, each device drawn as two fingers
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTN INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 tail INP OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
X3 tail INN OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
RLP VDD OUTP 100k
RLN VDD OUTN 100k
ITAIL tail VSS 10u
.ends pair
