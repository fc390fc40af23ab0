* Comparator preamplifier with input offset storage
.subckt preamp VDD VSS INP INN OUTP OUTN AZ PEQ IBIAS VBP

* offset storage control, buffered on VDD
* Minimum inverters: each drives four tie gates of about 1 fF.
XMAZ1N AZ_B AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ1P AZ_B AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAZ2N AZ_BUF AZ_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZ2P AZ_BUF AZ_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalizer control, minimum inverters driving two gates
XMEQ1N PEQ_B PEQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQ1P PEQ_B PEQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEQ2N PEQ_BUF PEQ_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQ2P PEQ_BUF PEQ_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* lvt at W/L = 12 for gm near weak inversion and 150 mV of tail margin at ss_cold
XMINP OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fixed part of the tail
* 2.2 uA. The feedback below adds about 2.4 uA through its mirror and 0.6 uA from
* its plate-side halves, leaving 2 uA a branch.
XMTAIL TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
* 1.5 uA sources, so the diode carries about 0.5 uA, a quarter of the branch
XMSRCP OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMSRCN OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.3 l=4 ad=0.957 as=0.957 pd=7.18 ps=7.18
* W/L = 0.21 gives a gain near 12.4. With the drawn outputs and latch inputs on the
* node, L = 2.8 (gain 13.8) left an output time constant of 11.6 ns at ss_hot.
XMDIOP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDION OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode reference
* A load diode at the diode's own current marks where the outputs should sit. It has
* the load diodes' current density at half their current, 0.22 uA.
XMREFD VREF VREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMREFS VREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode feedback into the tail
* While AZ is on, the loads alone would restore the common mode of P and N with a time
* constant near 120 ns. Each pfet pair compares one plate with VREF. Its plate-side half
* returns to TAIL, and its reference-side half feeds the diode XMCMD, which XMCMM copies
* four times into TAIL. With 1.2 uA the loop has the gain and crossover (14 dB, 4 MHz)
* that 6.4 uA gave when the reference halves went to ground. A differential input cancels at
* TAIL and CMG, and nothing here is switched, so the stored offset sees no new mismatch.
* W/L = 8 keeps the pairs in weak inversion at 0.3 uA a device.
XMCMTP CMSP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=3.98 ps=3.98
XMCMTN CMSN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=3.98 ps=3.98
XMCMIP TAIL INP CMSP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMRP CMG VREF CMSP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMIN TAIL INN CMSN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMRN CMG VREF CMSN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 1 keeps the mirror's own pole well above the loop's crossover
XMCMD CMG CMG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCMM TAIL CMG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset storage ties
* The lvt nfet alone conducts over the whole common-mode range. The pfet half is a regular
* device because an open lvt pfet leaks about 2 nA into P or N once its output nears VDD.
XMAZPN INP AZ_BUF OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZPP INP AZ_B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZNN INN AZ_BUF OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZNP INN AZ_B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output equalizer
XMEQN OUTP PEQ_BUF OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQP OUTP PEQ_B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends preamp
