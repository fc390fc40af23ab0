* Column bias reference
.subckt bias VDD VSS IBIAS VBP

* reference diode, 1 uA from the bench; its gate line is the VBN of every nfet sink
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet reference, 0.25 uA into an lvt diode
* Long L on both so the mirrors follow the reference over Vds. The diode keeps the
* current density of a W = 1 device at 0.5 uA, so VBP sits where the loads expect it.
XMPB VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
