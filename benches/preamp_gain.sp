Preamplifier open-loop gain and output time constant, latch inputs as load
.include spice/bias.spice
.include spice/preamp.spice
.include spice/latch.spice

* supplies and bias
VVDD vdd 0 {vdd}
IBIAS vdd ibias dc 0.25u
XBIAS vdd 0 ibias vbp bias
VOFF off 0 0

* open loop, ties and equalizer off
* The inductors close the loop for the operating point alone, and the
* capacitors carry the signal in above a millihertz.
XDUT vdd 0 inp inn outp outn off off ibias vbp preamp
XLOAD vdd 0 outp outn off comp latch
LFBP outn inp 1e6
LFBN outp inn 1e6
CINP inp sigp 1
CINN inn sign 1
VSIGP sigp 0 dc 0 ac 0.5
VSIGN sign 0 dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 20 1k 10g
let gain_ac = mag(v(outp) - v(outn))
meas ac lf_gain find gain_ac at=1e3
let half_power = lf_gain/sqrt(2)
meas ac corner_hz when gain_ac=half_power fall=1
let tau_ns = 1e9/(2*pi*corner_hz)
echo "gain_lf = $&lf_gain"
echo "output_tau_ns = $&tau_ns"
.endc
.end
