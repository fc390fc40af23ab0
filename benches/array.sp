Capacitor array alone: shift level 8 and the BS to BR coupling

.param tcyc = 31.25n
.param trel = {2*tcyc}
.param tedge = 1n
.options reltol=1e-5

* supplies, references and sampled bottom plates
vvdd vdd 0 {vdd}
vrefp vrefp 0 1.1
vrefn vrefn 0 0.7
vbs bs 0 0.75
vbr br 0 dc 0.75 ac 1

xarray p n bs br dp2 dp1 dp0 dn2 dn1 dn0 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0 vrefp vrefn az vdd 0 cap_array

* MSB groups 2 and 1 stay at their reset levels, MSB0 switches at cycle 4
vdp2 dp2 0 1.1
vdn2 dn2 0 0.7
vdp1 dp1 0 1.1
vdn1 dn1 0 0.7
vdp0 dp0 0 pwl(0 1.1 {4*tcyc} 1.1 {4*tcyc+tedge} 0.7)
vdn0 dn0 0 pwl(0 0.7 {4*tcyc} 0.7 {4*tcyc+tedge} 1.1)

* shift unit k at cycle 4+2k, lifting the P side
vtp0 tp0 0 pwl(0 0.7 {6*tcyc} 0.7 {6*tcyc+tedge} 1.1)
vtn0 tn0 0 pwl(0 1.1 {6*tcyc} 1.1 {6*tcyc+tedge} 0.7)
vtp1 tp1 0 pwl(0 0.7 {8*tcyc} 0.7 {8*tcyc+tedge} 1.1)
vtn1 tn1 0 pwl(0 1.1 {8*tcyc} 1.1 {8*tcyc+tedge} 0.7)
vtp2 tp2 0 pwl(0 0.7 {10*tcyc} 0.7 {10*tcyc+tedge} 1.1)
vtn2 tn2 0 pwl(0 1.1 {10*tcyc} 1.1 {10*tcyc+tedge} 0.7)
vtp3 tp3 0 pwl(0 0.7 {12*tcyc} 0.7 {12*tcyc+tedge} 1.1)
vtn3 tn3 0 pwl(0 1.1 {12*tcyc} 1.1 {12*tcyc+tedge} 0.7)
vtp4 tp4 0 pwl(0 0.7 {14*tcyc} 0.7 {14*tcyc+tedge} 1.1)
vtn4 tn4 0 pwl(0 1.1 {14*tcyc} 1.1 {14*tcyc+tedge} 0.7)
vtp5 tp5 0 pwl(0 0.7 {16*tcyc} 0.7 {16*tcyc+tedge} 1.1)
vtn5 tn5 0 pwl(0 1.1 {16*tcyc} 1.1 {16*tcyc+tedge} 0.7)
vtp6 tp6 0 pwl(0 0.7 {18*tcyc} 0.7 {18*tcyc+tedge} 1.1)
vtn6 tn6 0 pwl(0 1.1 {18*tcyc} 1.1 {18*tcyc+tedge} 0.7)
vtp7 tp7 0 pwl(0 0.7 {20*tcyc} 0.7 {20*tcyc+tedge} 1.1)
vtn7 tn7 0 pwl(0 1.1 {20*tcyc} 1.1 {20*tcyc+tedge} 0.7)

* top-plate holds, opened with AZ
vcm cm 0 0.85
xhpn p hold cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpp p holdb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnn n hold cm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnp n holdb cm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vhold hold 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
vholdb holdb 0 pwl(0 0 {trel} 0 {trel+tedge} {vdd})
vaz az 0 pwl(0 {vddd} {trel} {vddd} {trel+tedge} 0)

.control
set num_threads=1
save v(p) v(n) vbs#branch
tran 0.5n 700n
let tcyc = 31.25e-9
let pn = v(p) - v(n)

* coarse step from MSB0, then level 8 against 8/9 of it
let tbefore = 4*tcyc - 0.5e-9
let tafter = 5*tcyc
let tlevel = 21*tcyc
meas tran pn_rest find pn at=$&tbefore
meas tran pn_coarse find pn at=$&tafter
meas tran pn_level8 find pn at=$&tlevel
let coarse = pn_rest - pn_coarse
let lsbm = coarse/9
let coarse_mv = coarse*1e3
let level8_signed_lsbm = (pn_level8 - pn_coarse - 8*lsbm)/lsbm
let level8_error_lsbm = abs(level8_signed_lsbm)
print coarse_mv level8_signed_lsbm level8_error_lsbm

* BS held by its source, BR driven with 1 V at 1 MHz
ac lin 1 1meg 1meg
let c_bs_br_ff = abs(vbs#branch)/(2*pi*1e6)*1e15
print c_bs_br_ff
.endc
.end
