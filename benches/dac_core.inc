* DAC bench body, shared by the dac and dac_card decks

.param tcyc = 31.25n
.param trel = {2*tcyc}
.param tedge = 1n

* A tight tolerance keeps solver error on the floating nodes far below 0.01 LSBm.
.options reltol=1e-5

* supplies and references
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 10p
vrefp refp_src 0 1.1
rrefp refp_src vrefp 50
crefp vrefp 0 10p
vrefn refn_src 0 0.7
rrefn refn_src vrefn 50
crefn vrefn 0 10p

* array
xarray p n bs br dp2 dp1 dp0 dn2 dn1 dn0 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 vrefp vrefn az vdd 0 cap_array

* MSB drivers
xdm2 vdd 0 vrefp vrefn m2 dp2 dn2 dac_driver
xdm1 vdd 0 vrefp vrefn m1 dp1 dn1 dac_driver
xdm0 vdd 0 vrefp vrefn m0 dp0 dn0 dac_driver

* shift drivers, crossed so that a set bit lifts the P side
xdt0 vdd 0 vrefp vrefn t0 tn0 tp0 dac_driver
xdt1 vdd 0 vrefp vrefn t1 tn1 tp1 dac_driver
xdt2 vdd 0 vrefp vrefn t2 tn2 tp2 dac_driver
xdt3 vdd 0 vrefp vrefn t3 tn3 tp3 dac_driver
xdt4 vdd 0 vrefp vrefn t4 tn4 tp4 dac_driver
xdt5 vdd 0 vrefp vrefn t5 tn5 tp5 dac_driver
xdt6 vdd 0 vrefp vrefn t6 tn6 tp6 dac_driver
xdt7 vdd 0 vrefp vrefn t7 tn7 tp7 dac_driver

* wire loads
cwp p 0 20f
cwn n 0 20f
cwbs bs 0 15f
cwbr br 0 15f
cwdp2 dp2 0 3f
cwdp1 dp1 0 3f
cwdp0 dp0 0 3f
cwdn2 dn2 0 3f
cwdn1 dn1 0 3f
cwdn0 dn0 0 3f
cwtp0 tp0 0 3f
cwtp1 tp1 0 3f
cwtp2 tp2 0 3f
cwtp3 tp3 0 3f
cwtp4 tp4 0 3f
cwtp5 tp5 0 3f
cwtp6 tp6 0 3f
cwtp7 tp7 0 3f
cwtn0 tn0 0 3f
cwtn1 tn1 0 3f
cwtn2 tn2 0 3f
cwtn3 tn3 0 3f
cwtn4 tn4 0 3f
cwtn5 tn5 0 3f
cwtn6 tn6 0 3f
cwtn7 tn7 0 3f

* comparator preamp as load, outputs equalized as while the DAC moves
* In the column PEQ shorts both stages' outputs while the DAC settles, and every
* decision is made near balance. Amplifying here, the two-stage preamp saturates on
* the shift steps of 3 mV to 25 mV at P - N, and the charge that its saturated
* stages put back through the input pair bowed the levels by about 0.1 LSBm.
ibias vdd ibias dc 0.25u
xbias vdd 0 ibias vbp bias
xpreamp vdd 0 p n outp outn 0 vdd ibias vbp preamp

* bottom plates held at mid level
vbmid bmid 0 0.75
rbs bmid bs 1k
rbr bmid br 1k

* top-plate holds, opened with AZ
vcm cm_src 0 0.85
rcm cm_src cm 100
xhpn p hold cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp p holdb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn n hold cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp n holdb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhold hold_src 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
rhold hold_src hold 100
vholdb holdb_src 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
rholdb holdb_src holdb 100
vaz az_src 0 pwl(0 {vddd} {trel} {vddd} {trel+tedge} 0)
raz az_src az 100

* driver inputs: MSB0 at cycle 4, shift k at cycle 4+2k, MSB2 at cycle 22
vm0 m0_src 0 pwl(0 0 {4*tcyc} 0 {4*tcyc+tedge} {vddd})
rm0 m0_src m0 100
vt0 t0_src 0 pwl(0 0 {6*tcyc} 0 {6*tcyc+tedge} {vddd})
rt0 t0_src t0 100
vt1 t1_src 0 pwl(0 0 {8*tcyc} 0 {8*tcyc+tedge} {vddd})
rt1 t1_src t1 100
vt2 t2_src 0 pwl(0 0 {10*tcyc} 0 {10*tcyc+tedge} {vddd})
rt2 t2_src t2 100
vt3 t3_src 0 pwl(0 0 {12*tcyc} 0 {12*tcyc+tedge} {vddd})
rt3 t3_src t3 100
vt4 t4_src 0 pwl(0 0 {14*tcyc} 0 {14*tcyc+tedge} {vddd})
rt4 t4_src t4 100
vt5 t5_src 0 pwl(0 0 {16*tcyc} 0 {16*tcyc+tedge} {vddd})
rt5 t5_src t5 100
vt6 t6_src 0 pwl(0 0 {18*tcyc} 0 {18*tcyc+tedge} {vddd})
rt6 t6_src t6 100
vt7 t7_src 0 pwl(0 0 {20*tcyc} 0 {20*tcyc+tedge} {vddd})
rt7 t7_src t7 100
vm2 m2_src 0 pwl(0 0 {22*tcyc} 0 {22*tcyc+tedge} {vddd})
rm2 m2_src m2 100
vm1 m1_src 0 0
rm1 m1_src m1 100

.control
save v(p) v(n) v(xarray.xp) v(xarray.xn)
tran 1n 1.47u
let tcyc = 31.25e-9
let pn = v(p) - v(n)

* coarse step from MSB0
let tbefore = 4*tcyc - 0.5e-9
let tafter = 5*tcyc
meas tran pn_rest find pn at=$&tbefore
meas tran pn_coarse find pn at=$&tafter
let coarse = pn_rest - pn_coarse
let lsbm = coarse/9
let coarse_mv = coarse*1e3
let alpha_est = 16*coarse/(2*0.4)

* shift levels against k/9 of the coarse step
let tbefore = 6*tcyc - 0.5e-9
meas tran pn_zero find pn at=$&tbefore
let worst = abs(pn_zero - pn_coarse)/lsbm
let k = 1
while k <= 8
  let tafter = (5 + 2*k)*tcyc
  meas tran pn_level find pn at=$&tafter
  let signed = (pn_level - pn_coarse - k*lsbm)/lsbm
  echo level $&k error $&signed LSBm
  if abs(signed) > worst
    let worst = abs(signed)
  end
  let k = k + 1
end
let shift_error_lsbm = worst

* MSB2 settling against its level two cycles on
let tedge = 22*tcyc
let tfinal = 24*tcyc
meas tran pn_msb2 find pn at=$&tfinal
let band = abs(pn - pn_msb2)
let tolerance = lsbm/10
meas tran t_settled when band=$&tolerance cross=last from=$&tedge to=$&tfinal
let settle_ns = (t_settled - tedge)*1e9

* static hold over 720 ns
let tend = tfinal + 720e-9
meas tran pn_end find pn at=$&tend
let hold_drift_mv = abs(pn_end - pn_msb2)*1e3
let xp_tie = v(xarray.xp) - v(p)
let xn_tie = v(xarray.xn) - v(n)
meas tran xp_start find xp_tie at=$&tfinal
meas tran xp_end find xp_tie at=$&tend
meas tran xn_start find xn_tie at=$&tfinal
meas tran xn_end find xn_tie at=$&tend
let x_drift_mv = max(abs(xp_end - xp_start), abs(xn_end - xn_start))*1e3

print coarse_mv alpha_est shift_error_lsbm settle_ns hold_drift_mv x_drift_mv
.endc
