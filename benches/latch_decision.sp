Latch decision time and sign at 1 mV, strobed like the column
.include spice/latch.spice

VVDD vdd 0 {vdd}
XDUT vdd 0 inp inn compclk out latch
COUT out 0 3f

* inputs at the preamp output's common mode of the corner, param cm
* The difference flips from +1 mV to -1 mV while the latch is in reset.
VDIFF diff 0 PWL(0 1m 78n 1m 78.2n -1m)
BINP inp 0 V = {cm} + v(diff)/2
BINN inn 0 V = {cm} - v(diff)/2

* two strobes, one cycle each, from the logic supply
VCLK clk_src 0 PWL(0 0 31.25n 0 31.45n {vddd} 62.5n {vddd} 62.7n 0 93.75n 0 93.95n {vddd} 125n
+ {vddd} 125.2n 0)
RCLK clk_src compclk 100

.tran 10p 140n
.control
set num_threads=1
run

let clk_half = vecmax(v(clk_src))/2
let out_half = v(vdd)[0]/2

* OUT follows OP, so -1 mV is read on the dummy buffer's output
meas tran t_plus trig v(compclk) val=$&clk_half rise=1 targ v(out) val=$&out_half rise=1
meas tran t_minus trig v(compclk) val=$&clk_half rise=2 targ v(xdut.onbb) val=$&out_half rise=1
meas tran out_plus find v(out) at=62n
meas tran out_minus find v(out) at=124.5n
let decision = 1e9*t_plus
if t_minus gt t_plus
  let decision = 1e9*t_minus
end
let correct = (out_plus gt out_half) + (out_minus lt out_half)
echo "decision_ns = $&decision"
echo "correct_decisions = $&correct"
.endc
.end
