* Comparator preamplifier: two gain stages with input offset storage around both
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

* first stage input pair
* Its mismatch is divided by the gain of both stages, 18 to 21. L = 1.5 buys
* area on the plates, where the extra gate capacitance costs nothing.
XMINP MIDN INP TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN MIDP INN TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMTAIL1 TAIL1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage loads
* The sources take 0.4 uA of the 1.1 uA branch, so the diodes drop little enough to
* leave the second tail 0.23 V at ss_cold. The array is the offset loop's compensation.
* With 4 x 4 um units, diodes of 0.42/1.2 gave a first gain of 4.4 to 4.9 and left the
* loop 54 deg at ss_cold and ff_hot, so W/L = 0.84 lowers the gain by about a quarter
* and moves the first stage's pole up. A lower gain still would cost offset.
XMSRCP MIDP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMSRCN MIDN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMDIOP MIDP MIDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDION MIDN MIDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* second stage input pair
* Narrow, so that its gate-drain capacitance multiplied by the second gain stays
* small on the first stage's outputs.
XMIN2P OUTN MIDP TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2N OUTP MIDN TAIL2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL2 TAIL2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=6.98 ps=6.98

* second stage loads
* Diodes with cross-coupled copies at 0.55 of their width, in weak inversion. The
* common mode sees both, which settles the plates while AZ is on without a
* common-mode loop, and the difference sees what is left, for a gain near 5.5.
* Regular pfets hold the plates near 0.83 V at tt, where the lvt ties conduct at
* every corner. Loads that held them near 1.1 V at ss_cold left both ties nearly off.
XMLDP OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDN OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLXP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMLXN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* Miller neutralization
* Gate to shorted diffusions on the in-phase output, so that their overlap cancels
* the second pair's gate-drain capacitance. Regular nfets stay near cut-off here.
* They take about 1 ns off the output time constant and 3 degrees off the offset
* loop's phase margin, so they are no wider.
XMNEUP OUTP MIDP OUTP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNEUN OUTN MIDN OUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* offset storage ties
* The lvt nfet alone conducts over the whole common-mode range. The pfet half is a regular
* device because an open lvt pfet leaks about 2 nA into P or N once its output nears VDD.
XMAZPN INP AZ_BUF OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZPP INP AZ_B OUTN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZNN INN AZ_BUF OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZNP INN AZ_B OUTP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equalizer on the first stage's outputs
XMEQN MIDP PEQ_BUF MIDN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQP MIDP PEQ_B MIDN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equalizer on the second stage's outputs, two halves at the ends of the rows
* Without it the outputs kept part of the last decision's swing at the next strobe,
* and at ff_hot a decision 2.9 mV from its threshold went the wrong way. The nfet halves
* alone leave the outputs apart when a decision holds both near VDD at ff_hot.
XMEQONL OUTN PEQ_BUF OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQONR OUTP PEQ_BUF OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQOPL OUTN PEQ_B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQOPR OUTP PEQ_B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends preamp
