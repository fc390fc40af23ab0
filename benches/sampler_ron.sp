Sampler on-resistance over the column range
.include spice/sampler.spice

* The Vs gate is on and passes 1 mV from the column line to a forced bottom plate,
* across 0.45 V to 1.35 V, the column range of every corner.
vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vddd}
xsampler vdd 0 col vdd_logic 0 0 bs br sampler
vcol col 0 0.9
vsense bs bs_forced 0
eforce bs_forced minus_1mv col 0 1
vminus_1mv minus_1mv 0 -1m
cbr br 0 320f

.control
dc vcol 0.45 1.35 0.01
let ron_kohm = 1e-6/abs(i(vsense))
let ron_max = vecmax(ron_kohm)
echo "sampler_ron_max_kohm = $&ron_max"
.endc
.end
