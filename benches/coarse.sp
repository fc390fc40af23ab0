Coarse-step gain and DAC settling at x, each SAR trial on the controller's timing
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

* Conversions come in pairs, a dark one on the column's 32 cycles without strobes
* and then one on the controller's search, which holds its code for ten cycles after
* the last strobe in cycle 30 and does in cycle 41 what the controller does in 31.
* The search conversion of pair k starts at t0 + k*tpair + 32*tclk.
.param tpair='74*tclk'
.include benches/systematic_core.inc

* Controls of a pair
* The dark conversion deselects the pixel from cycle 22, as the column does, so the
* line falls for ten cycles before each search conversion. How far it falls sets the
* transient on BS when SHS closes, which the slow common mode of P and N still
* remembers when BS is released. The search conversion keeps the pixel selected
* until its last cycle. On a falling line the CDS-shorted plates leak into it, and
* with P and N far apart that moves the held step by up to 0.18 mV at P - N over the
* hold at ss_hot, which no conversion of the column sees.
vsel sel_pattern 0 pwl(0 {vddd} {tedge} 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {32*tclk} {vddd}
+ {32*tclk+tedge} 0 {73*tclk} 0 {73*tclk+tedge} {vddd} {tpair} {vddd}) r=0 td={t0}
vshs shs_pattern 0 pwl(0 0 {tedge} {vddd} {8*tclk} {vddd} {8*tclk+tedge} 0 {32*tclk} 0
+ {32*tclk+tedge} {vddd} {40*tclk} {vddd} {40*tclk+tedge} 0 {tpair} 0) r=0 td={t0}
vshr shr_pattern 0 pwl(0 0 {12*tclk} 0 {12*tclk+tedge} {vddd} {20*tclk} {vddd} {20*tclk+tedge} 0
+ {44*tclk} 0 {44*tclk+tedge} {vddd} {52*tclk} {vddd} {52*tclk+tedge} 0 {tpair} 0) r=0 td={t0}
vaz az_source 0 pwl(0 {vddd} {21*tclk} {vddd} {21*tclk+tedge} 0 {31*tclk} 0 {31*tclk+tedge} {vddd}
+ {53*tclk} {vddd} {53*tclk+tedge} 0 {73*tclk} 0 {73*tclk+tedge} {vddd} {tpair} {vddd}) r=0 td={t0}
vcds cds_pattern 0 pwl(0 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {31*tclk} {vddd} {31*tclk+tedge} 0
+ {54*tclk} 0 {54*tclk+tedge} {vddd} {73*tclk} {vddd} {73*tclk+tedge} 0 {tpair} 0) r=0 td={t0}

* Preamp outputs shorted through the search and hold
* Every step is read far from balance, where released outputs would run to the rails
* and pull P and N through the input pair's gate-drain capacitance by up to 6 mV at x,
* which no decision of the column sees. The outputs therefore stay shorted from the
* first DAC update to the end of the hold, while the strobes still fire.
vpeq peq_source 0 pwl(0 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {23*tclk} {vddd} {23*tclk+tedge} 0
+ {54*tclk} 0 {54*tclk+tedge} {vddd} {73*tclk} {vddd} {73*tclk+tedge} 0 {tpair} 0) r=0 td={t0}
vcompclk compclk_source 0 pwl(0 0 {56*tclk} 0 {56*tclk+tedge} {vddd} {57*tclk} {vddd} {57*tclk+tedge} 0
+ {59*tclk} 0 {59*tclk+tedge} {vddd} {60*tclk} {vddd} {60*tclk+tedge} 0
+ {62*tclk} 0 {62*tclk+tedge} {vddd} {63*tclk} {vddd} {63*tclk+tedge} 0 {tpair} 0) r=0 td={t0}

* Search paths at x = n times 50 mV
* Every search conversion follows a dark one, because a search leaves the common mode
* of P and N off by enough to move the next conversion by 0.3 mV at P - N. The
* search conversion of pair 0 keeps the DAC at rest with x = 0 as the reference for
* every step, and those of pairs 1 to 7 end on codes 4, 2, 6, 1, 3, 5 and 7, each
* reached as the search reaches it. Each bit's intervals add up in series.
vmsb2_4 msb2_source m2a pulse(0 {vddd} {t0+1*tpair+54*tclk} {tedge} {tedge} {19*tclk-tedge} {20*tpair})
vmsb2_2 m2a m2b pulse(0 {vddd} {t0+2*tpair+54*tclk} {tedge} {tedge} {3*tclk-tedge} {20*tpair})
vmsb2_6 m2b m2c pulse(0 {vddd} {t0+3*tpair+54*tclk} {tedge} {tedge} {19*tclk-tedge} {20*tpair})
vmsb2_1 m2c m2d pulse(0 {vddd} {t0+4*tpair+54*tclk} {tedge} {tedge} {3*tclk-tedge} {20*tpair})
vmsb2_3 m2d m2e pulse(0 {vddd} {t0+5*tpair+54*tclk} {tedge} {tedge} {3*tclk-tedge} {20*tpair})
vmsb2_5 m2e m2f pulse(0 {vddd} {t0+6*tpair+54*tclk} {tedge} {tedge} {19*tclk-tedge} {20*tpair})
vmsb2_7 m2f 0 pulse(0 {vddd} {t0+7*tpair+54*tclk} {tedge} {tedge} {19*tclk-tedge} {20*tpair})
vmsb1_2 msb1_source m1a pulse(0 {vddd} {t0+2*tpair+57*tclk} {tedge} {tedge} {16*tclk-tedge} {20*tpair})
vmsb1_6 m1a m1b pulse(0 {vddd} {t0+3*tpair+57*tclk} {tedge} {tedge} {16*tclk-tedge} {20*tpair})
vmsb1_1 m1b m1c pulse(0 {vddd} {t0+4*tpair+57*tclk} {tedge} {tedge} {3*tclk-tedge} {20*tpair})
vmsb1_3 m1c m1d pulse(0 {vddd} {t0+5*tpair+57*tclk} {tedge} {tedge} {16*tclk-tedge} {20*tpair})
vmsb1_5 m1d m1e pulse(0 {vddd} {t0+6*tpair+57*tclk} {tedge} {tedge} {3*tclk-tedge} {20*tpair})
vmsb1_7 m1e 0 pulse(0 {vddd} {t0+7*tpair+57*tclk} {tedge} {tedge} {16*tclk-tedge} {20*tpair})
vmsb0_1 msb0_source m0a pulse(0 {vddd} {t0+4*tpair+60*tclk} {tedge} {tedge} {13*tclk-tedge} {20*tpair})
vmsb0_3 m0a m0b pulse(0 {vddd} {t0+5*tpair+60*tclk} {tedge} {tedge} {13*tclk-tedge} {20*tpair})
vmsb0_5 m0b m0c pulse(0 {vddd} {t0+6*tpair+60*tclk} {tedge} {tedge} {13*tclk-tedge} {20*tpair})
vmsb0_7 m0c 0 pulse(0 {vddd} {t0+7*tpair+60*tclk} {tedge} {tedge} {13*tclk-tedge} {20*tpair})

* Levels at x
* Each search samples the level of its final code, so P - N ends within a millivolt of
* balance, where the column decides. Read at x = 0, P - N would end up to 200 mV from
* balance, and the preamp's input capacitance there bends the step by about 1 mV at x
* (ss_cold), which no decision sees. Pairs 8 and 9 hold the DAC at rest for alpha,
* which only scales the residual. Each level is set while the pixel is deselected.
vx200 level x1 pulse(0 0.2 {t0+1*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx100 x1 x2 pulse(0 0.1 {t0+2*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx300 x2 x3 pulse(0 0.3 {t0+3*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx50 x3 x4 pulse(0 0.05 {t0+4*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx150 x4 x5 pulse(0 0.15 {t0+5*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx250 x5 x6 pulse(0 0.25 {t0+6*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx350 x6 x7 pulse(0 0.35 {t0+7*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx200_alpha x7 x8 pulse(0 0.2 {t0+8*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})
vx210_alpha x8 0 pulse(0 0.21 {t0+9*tpair+27*tclk} {tedge} {tedge} {14*tclk-tedge} {20*tpair})

.tran 1n {t0+9*tpair+57*tclk} 0 4n

.control
save v(xcol.p) v(xcol.n) v(xcol.bs) v(xcol.br) v(col)
run
let tclk = 31.25e-9
let tpair = 74*tclk
let t0 = 11*tclk
let pn = v(xcol.p) - v(xcol.n)

* alpha from 200 mV and 210 mV, read as in the sampling deck
let x_read = vector(2)
let pn_read = vector(2)
let k = 0
while k < 2
  let start = t0 + (8 + k)*tpair + 32*tclk
  let t_vs = start + 8*tclk - 0.5e-9
  let t_vr = start + 20*tclk - 0.5e-9
  let t_strobe = start + 24*tclk - 0.5e-9
  meas tran col_vs find v(col) at=$&t_vs
  meas tran col_vr find v(col) at=$&t_vr
  meas tran pn_strobe find pn at=$&t_strobe
  let x_read[k] = col_vr - col_vs
  let pn_read[k] = pn_strobe
  let k = k + 1
end
let alpha = (pn_read[1] - pn_read[0])/(x_read[1] - x_read[0])
echo "alpha = $&alpha"

* x held by Cs and Cr, (P - BS) - (N - BR), just before AZ opens
let x_held = vector(8)
let k = 0
while k < 8
  let t_read = t0 + k*tpair + 32*tclk + 21*tclk - 0.5e-9
  meas tran p_held find v(xcol.p) at=$&t_read
  meas tran n_held find v(xcol.n) at=$&t_read
  meas tran bs_held find v(xcol.bs) at=$&t_read
  meas tran br_held find v(xcol.br) at=$&t_read
  let x_held[k] = (p_held - bs_held) - (n_held - br_held)
  let k = k + 1
end

* Steps of codes 1 to 7
* Each step is the held x that it balances, less the residual P - N, both against the
* reference at the same instant, so the CDS short and the strobes before it drop out
* with the hold drift.
compose pair values 4 2 5 1 6 3 7
compose strobe values 30 27 30 24 30 27 30
let gain_worst = 0
let settling_worst = 0
let n = 1
while n <= 7
  let start = t0 + pair[n - 1]*tpair + 32*tclk
  let t_step = strobe[n - 1]*tclk - 0.5e-9
  let t_hold = 40*tclk - 0.5e-9
  let held = x_held[pair[n - 1]] - x_held[0]
  let t_read = start + t_step
  meas tran pn_step find pn at=$&t_read
  let t_read = t0 + 32*tclk + t_step
  meas tran pn_rest find pn at=$&t_read
  let t_read = start + t_hold
  meas tran pn_held find pn at=$&t_read
  let t_read = t0 + 32*tclk + t_hold
  meas tran pn_rest_held find pn at=$&t_read
  let step = pn_step - pn_rest
  let settled = pn_held - pn_rest_held
  let gain = 1000*(held - settled/alpha - n*0.05)
  let settling = -1000*(step - settled)/alpha
  echo "coarse n $&n gain $&gain settling $&settling"
  if abs(gain) > gain_worst
    let gain_worst = abs(gain)
  end
  if abs(settling) > settling_worst
    let settling_worst = abs(settling)
  end
  let n = n + 1
end
echo "coarse_gain_error_mv = $&gain_worst"
echo "coarse_settling_error_mv = $&settling_worst"
quit
.endc
.end
