* Column bench body, shared by the 1 MS/s and 2 MS/s decks

* The controller is held in reset before t0 and again in conversion 5.
* Conversions 0 to 4 place the inputs, 6 is the discarded dark conversion and
* the eighteen from 7 on are judged. The first reset lasts 24.5 cycles so that the
* column line falls to 0 V as in the second, because the dark conversion after
* each reset bootstraps PD above VDD by the rise of the column line.
.param t0='25*tclk'
.param tm='t0+6*tper'
.param tend='tm+19*tper+tclk'
.param lsbm='0.05/9'

* Gear integration: with trapezoidal steps much longer than the 1 ns tracking of
* the bench's hold nodes, those nodes ring and x scatters by a few mV.
.options method=gear

* supplies and references
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vvrefp vrefp_source 0 1.1
rvrefp vrefp_source vrefp 20
cvrefp vrefp 0 100p
vvrefn vrefn_source 0 0.7
rvrefn vrefn_source vrefn 20
cvrefn vrefn 0 100p
ibias vdd ibias dc 0.25u

* The row driver belongs to the pixel array and is fed apart, so the
* column's analog power holds only what the column draws.
vrow vdd_row 0 {vdd}

* device under test
xcol vdd 0 vrefp vrefn ibias col shs shr cds az peq compclk
+ msb2 msb1 msb0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 comp column
xpixel vdd pd rst_b sel_b col 0 pixel
xrow vdd_row 0 sel_in rst_in sel_b rst_b row_driver

* estimated wire loads
ccol col 0 0.6p
cwire_p xcol.p 0 20f
cwire_n xcol.n 0 20f
cwire_bs xcol.bs 0 15f
cwire_br xcol.br 0 15f
cwire_dp2 xcol.dp2 0 3f
cwire_dp1 xcol.dp1 0 3f
cwire_dp0 xcol.dp0 0 3f
cwire_dn2 xcol.dn2 0 3f
cwire_dn1 xcol.dn1 0 3f
cwire_dn0 xcol.dn0 0 3f
cwire_tp7 xcol.tp7 0 3f
cwire_tp6 xcol.tp6 0 3f
cwire_tp5 xcol.tp5 0 3f
cwire_tp4 xcol.tp4 0 3f
cwire_tp3 xcol.tp3 0 3f
cwire_tp2 xcol.tp2 0 3f
cwire_tp1 xcol.tp1 0 3f
cwire_tp0 xcol.tp0 0 3f
cwire_tn7 xcol.tn7 0 3f
cwire_tn6 xcol.tn6 0 3f
cwire_tn5 xcol.tn5 0 3f
cwire_tn4 xcol.tn4 0 3f
cwire_tn3 xcol.tn3 0 3f
cwire_tn2 xcol.tn2 0 3f
cwire_tn1 xcol.tn1 0 3f
cwire_tn0 xcol.tn0 0 3f

* clock, reset and strap
* The clock reaches only the co-simulated controller, so it stays digital. An analog
* clock source would put four breakpoints in every cycle of the whole circuit.
vclock_control clock_control 0 0
aclock clock_control clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12
vrstn rstn_source 0 pwl(0 0 {t0-tclk/2} 0 {t0-tclk/2+1n} {vddd}
+ {t0+5*tper-tclk/2} {vddd} {t0+5*tper-tclk/2+1n} 0 {tm-tclk/2} 0 {tm-tclk/2+1n} {vddd})
rrstn rstn_source rstn_a 1k
crstn rstn_a 0 20f

* col_phase 0, 0, 0, 1, 1, 1, 2, 2, 2 twice, changed in cycle 16 before each group
vcp0 cp0_source 0 pwl(0 0
+ {tm+3*tper+16*tclk} 0 {tm+3*tper+16*tclk+1n} {vddd} {tm+6*tper+16*tclk} {vddd} {tm+6*tper+16*tclk+1n} 0
+ {tm+12*tper+16*tclk} 0 {tm+12*tper+16*tclk+1n} {vddd} {tm+15*tper+16*tclk} {vddd} {tm+15*tper+16*tclk+1n} 0)
vcp1 cp1_source 0 pwl(0 0
+ {tm+6*tper+16*tclk} 0 {tm+6*tper+16*tclk+1n} {vddd} {tm+9*tper+16*tclk} {vddd} {tm+9*tper+16*tclk+1n} 0
+ {tm+15*tper+16*tclk} 0 {tm+15*tper+16*tclk+1n} {vddd})
rcp0 cp0_source cp0_a 1k
rcp1 cp1_source cp1_a 1k
ccp0 cp0_a 0 20f
ccp1 cp1_a 0 20f

* controller
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n
.model comp_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_volts dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n
.model controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so"
rcomp comp comp_a 500
ccomp comp_a 0 5f
ainputs [rstn_a cp0_a cp1_a] [rstn_d cp0_d cp1_d] to_logic
acomp [comp_a] [comp_d] comp_to_logic
acontroller [comp_d cp1_d cp0_d rstn_d clk_d]
+ [valid_d code2_d code1_d code0_d shift3_d shift2_d shift1_d shift0_d
+  therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+  msb2_d msb1_d msb0_d compclk_d cds_d peq_d az_d shr_d shs_d rst_b_d sel_b_d] controller
aoutputs [valid_d code2_d code1_d code0_d shift3_d shift2_d shift1_d shift0_d
+  therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d
+  msb2_d msb1_d msb0_d compclk_d cds_d peq_d az_d shr_d shs_d rst_b_d sel_b_d]
+ [valid_a code2_a code1_a code0_a shift3_a shift2_a shift1_a shift0_a
+  therm7_a therm6_a therm5_a therm4_a therm3_a therm2_a therm1_a therm0_a
+  msb2_a msb1_a msb0_a compclk_a cds_a peq_a az_a shr_a shs_a rst_b_a sel_b_a] to_volts

* controller outputs through their line resistance
rsel sel_b_a sel_in 500
rrst rst_b_a rst_in 500
rshs shs_a shs 500
rshr shr_a shr 500
rcds cds_a cds 500
raz az_a az 500
rpeq peq_a peq 500
rcompclk compclk_a compclk 500
rmsb2 msb2_a msb2 500
rmsb1 msb1_a msb1 500
rmsb0 msb0_a msb0 500
rtherm7 therm7_a therm7 500
rtherm6 therm6_a therm6 500
rtherm5 therm5_a therm5 500
rtherm4 therm4_a therm4 500
rtherm3 therm3_a therm3 500
rtherm2 therm2_a therm2 500
rtherm1 therm1_a therm1 500
rtherm0 therm0_a therm0 500
cvalid valid_a 0 5f
ccode2 code2_a 0 5f
ccode1 code1_a 0 5f
ccode0 code0_a 0 5f
cshift3 shift3_a 0 5f
cshift2 shift2_a 0 5f
cshift1 shift1_a 0 5f
cshift0 shift0_a 0 5f

* Bench photodiode
* A junction of the kit with a photocurrent from mid cycle 23 to mid cycle 30 that
* holds PD at the level where a replica pixel, on its own supply, shows the target
* below the column level of a second replica held in reset. The current may also
* flow back into PD: the column line falls through the window and pulls PD down
* through the follower, so a current that could only discharge PD would stop early
* and leave small inputs on a floor of a few mV.
xphotodiode 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
vlight light 0 pulse(0 1 {t0+23.5*tclk} 1n 1n {7*tclk-2n} {tper})
bphoto pd 0 i='v(light)*min(1u, max(-1u, 20u*(v(pd)-v(pd_replica))))'

* replica pixels, one servoed to the target and one in reset
* The reset replica is the reference, not the reset level of the last conversion.
* That level leans on the bottom plate BR's state before its window, and at ss_cold
* it came out 0.2 mV higher in the judged dark conversion than in the preamble's.
vreplica vdd_replica 0 {vdd}
ireplica vdd_replica ibias_replica dc 0.25u
xbias_replica vdd_replica 0 ibias_replica vbp_replica bias
xload_replica col_replica ibias_replica 0 column_load
xpixel_replica vdd_replica pd_replica vdd_replica 0 col_replica 0 pixel
xload_reset col_reset ibias_replica 0 column_load
xpixel_reset vdd_replica vdd_replica vdd_replica 0 col_reset 0 pixel
bservo pd_replica 0 i='1e-4*(v(col_replica)-(v(col_reset)-v(target)))'
cservo pd_replica 0 1p

* levels of this conversion, held from the bottom-plate releases
bvs_hold vs_hold 0 i='1m*v(shs_a)/vddd*(v(vs_hold)-v(col))'
cvs_hold vs_hold 0 1p
rvs_hold vs_hold 0 1e12
bvr_hold vr_hold 0 i='1m*v(shr_a)/vddd*(v(vr_hold)-v(col))'
cvr_hold vr_hold 0 1p
rvr_hold vr_hold 0 1e12

* Input order
* Bench edges sit half a cycle away from the controller's. A source corner that
* meets a bridge edge within rounding leaves ngspice a time step of 1e-21 s.
* Integration in conversion j sets x of conversion j + 1, A after even j and B
* after odd j. Conversions 1 to 4 take A, B, A, B, and the judged ones from
* 7 on start with A.
vwhich which 0 pulse(0 1 {t0+tper+22.5*tclk} 1n 1n {tper-2n} {2*tper})
btarget target 0 v='v(target_a) + (v(target_b)-v(target_a))*v(which)'

* Input placement
* The replica misses the reset feedthrough and the bootstrapping of the real PD,
* and x also depends a little on the conversions before, so x is not quite the
* target. x of each preamble conversion is kept, and each input's target takes
* one Newton step, A from conversion 3 and B from 4. The step divides by the slope
* of x against the target, measured between conversions 2 and 3 unless the inputs
* lie within a coarse step of each other. A first guess up to 11 mV off (ss_cold)
* lands within 0.06 mV.
* Conversions 1 and 2 see the history of the first two judged ones, a dark
* conversion after a long reset and then A. They take the same targets as
* conversions 3 and 4, and the differences correct the first judged A and B.
.param input_a='xa*lsbm' input_b='xb*lsbm'
.param target_a0='(input_a-offset0)/slope0' target_b0='(input_b-offset0)/slope0'
.param secant='abs(xb-xa) >= 9 ? 1 : 0'
.param secant_span='abs(xb-xa) >= 9 ? target_b0-target_a0 : 1'
vinput_a input_a 0 {input_a}
vinput_b input_b 0 {input_b}
bx x 0 v='v(vr_hold)-v(vs_hold)'
xkeep1 x x1 keep1 keep
xkeep2 x x2 keep2 keep
xkeep3 x x3 keep3 keep
xkeep4 x x4 keep4 keep
vkeep1 keep1 0 pwl(0 0 {t0+tper+20.5*tclk} 0 {t0+tper+20.5*tclk+1n} 1 {t0+tper+21.5*tclk-1n} 1 {t0+tper+21.5*tclk} 0)
vkeep2 keep2 0 pwl(0 0 {t0+2*tper+20.5*tclk} 0 {t0+2*tper+20.5*tclk+1n} 1 {t0+2*tper+21.5*tclk-1n} 1 {t0+2*tper+21.5*tclk} 0)
vkeep3 keep3 0 pwl(0 0 {t0+3*tper+20.5*tclk} 0 {t0+3*tper+20.5*tclk+1n} 1 {t0+3*tper+21.5*tclk-1n} 1 {t0+3*tper+21.5*tclk} 0)
vkeep4 keep4 0 pwl(0 0 {t0+4*tper+20.5*tclk} 0 {t0+4*tper+20.5*tclk+1n} 1 {t0+4*tper+21.5*tclk-1n} 1 {t0+4*tper+21.5*tclk} 0)

* steps, each taken in mid cycle 22 of its conversion
vstep3 step3 0 pwl(0 0 {t0+3*tper+22.5*tclk} 0 {t0+3*tper+22.5*tclk+1n} 1)
vstep4 step4 0 pwl(0 0 {t0+4*tper+22.5*tclk} 0 {t0+4*tper+22.5*tclk+1n} 1)
vfirst_a first_a 0 pwl(0 0 {t0+6*tper+22.5*tclk} 0 {t0+6*tper+22.5*tclk+1n} 1 {t0+7*tper+22.5*tclk} 1 {t0+7*tper+22.5*tclk+1n} 0)
vfirst_b first_b 0 pwl(0 0 {t0+7*tper+22.5*tclk} 0 {t0+7*tper+22.5*tclk+1n} 1 {t0+8*tper+22.5*tclk} 1 {t0+8*tper+22.5*tclk+1n} 0)
bslope slope 0 v='slope0 + v(step3)*secant*((v(x2)-v(x3))/secant_span - slope0)'
btarget_a target_a 0 v='target_a0 + (v(step3)*(v(input_a)-v(x3)) - v(first_a)*(v(x1)-v(x3)))/v(slope)'
btarget_b target_b 0 v='target_b0 + (v(step4)*(v(input_b)-v(x4)) - v(first_b)*(v(x2)-v(x4)))/v(slope)'

.subckt keep in out window
bkeep out 0 i='1m*v(window)*(v(out)-v(in))'
ckeep out 0 1p
rkeep out 0 1e12
.ends keep

* Figures
* Only the nodes below are saved, so each figure in millivolts is a node of its own.
bfig_input_a fig_input_a 0 v='1000*v(input_a)'
bfig_input_b fig_input_b 0 v='1000*v(input_b)'
bfig_history_a fig_history_a 0 v='1000*(v(x1)-v(x3))'
bfig_history_b fig_history_b 0 v='1000*(v(x2)-v(x4))'
bfig_miss_a fig_miss_a 0 v='1000*(v(input_a)-v(x3))'
bfig_miss_b fig_miss_b 0 v='1000*(v(input_b)-v(x4))'
.meas tran ivdd_avg avg i(vvdd) from={tm+tper} to={tm+19*tper}
.meas tran ivrefp_avg avg i(vvrefp) from={tm+tper} to={tm+19*tper}
.meas tran ivrefn_avg avg i(vvrefn) from={tm+tper} to={tm+19*tper}
.meas tran input_a_mv find v(fig_input_a) at={tm}
.meas tran input_b_mv find v(fig_input_b) at={tm}
.meas tran placement_slope find v(slope) at={tm}
.meas tran history_a_mv find v(fig_history_a) at={tm}
.meas tran history_b_mv find v(fig_history_b) at={tm}
.meas tran miss_a_mv find v(fig_miss_a) at={tm}
.meas tran miss_b_mv find v(fig_miss_b) at={tm}
.save i(vvdd) i(vvrefp) i(vvrefn) v(slope) v(fig_input_a) v(fig_input_b) v(fig_history_a) v(fig_history_b)
+ v(fig_miss_a) v(fig_miss_b)
.save v(col) v(shs_a) v(shr_a) v(valid_a) v(code2_a) v(code1_a) v(code0_a)
+ v(shift3_a) v(shift2_a) v(shift1_a) v(shift0_a) v(cp1_a) v(cp0_a) v(rstn_a)
.save v(compclk_a) v(comp_a) v(xcol.p) v(xcol.n) v(xcol.xcomp.outp) v(xcol.xcomp.outn)
.control
run
linearize v(col) v(shs_a) v(shr_a) v(valid_a) v(code2_a) v(code1_a) v(code0_a)
+ v(shift3_a) v(shift2_a) v(shift1_a) v(shift0_a) v(cp1_a) v(cp0_a) v(rstn_a)
+ v(compclk_a) v(comp_a) v(xcol.p) v(xcol.n) v(xcol.xcomp.outp) v(xcol.xcomp.outn)
set wr_singlescale
set wr_vecnames
wrdata column_wave.txt v(col) v(shs_a) v(shr_a) v(valid_a) v(code2_a) v(code1_a) v(code0_a)
+ v(shift3_a) v(shift2_a) v(shift1_a) v(shift0_a) v(cp1_a) v(cp0_a) v(rstn_a)
+ v(compclk_a) v(comp_a) v(xcol.p) v(xcol.n) v(xcol.xcomp.outp) v(xcol.xcomp.outn)
* In batch mode ngspice runs the deck's .tran once more after this block unless it quits here.
quit
.endc
