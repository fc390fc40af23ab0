* Comparator: offset-cancelling preamplifier and double-tail latch
* Each leaf buffers its own control and clock inputs on VDD.
.subckt comparator VDD VSS P N AZ PEQ COMPCLK IBIAS VBP COMP
XPREAMP VDD VSS P N OUTP OUTN AZ PEQ IBIAS VBP preamp
XLATCH VDD VSS OUTP OUTN COMPCLK COMP latch
.ends comparator
