Level-dependent sampling error at x, the column on its own sequence with the DAC at rest
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

.param tper='32*tclk'
.include benches/systematic_core.inc

* Column sequence, one conversion every tper
* The preamp outputs are shorted from cycle 22 to 24 and P - N is read in cycle 24,
* before the first strobe, so the latch is never clocked. Released outputs would run
* to the rails with P - N this far from balance and pull P and N through the input
* pair's gate-drain capacitance, which no decision of the column sees.
vsel sel_pattern 0 pwl(0 {vddd} {tedge} 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {tper} {vddd}) r=0 td={t0}
vshs shs_pattern 0 pwl(0 0 {tedge} {vddd} {8*tclk} {vddd} {8*tclk+tedge} 0 {tper} 0) r=0 td={t0}
vshr shr_pattern 0 pwl(0 0 {12*tclk} 0 {12*tclk+tedge} {vddd} {20*tclk} {vddd} {20*tclk+tedge} 0
+ {tper} 0) r=0 td={t0}
vaz az_source 0 pwl(0 {vddd} {21*tclk} {vddd} {21*tclk+tedge} 0 {31*tclk} 0 {31*tclk+tedge} {vddd}
+ {tper} {vddd}) r=0 td={t0}
vcds cds_pattern 0 pwl(0 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {31*tclk} {vddd} {31*tclk+tedge} 0
+ {tper} 0) r=0 td={t0}
vpeq peq_source 0 pwl(0 0 {22*tclk} 0 {22*tclk+tedge} {vddd} {25*tclk} {vddd} {25*tclk+tedge} 0
+ {tper} 0) r=0 td={t0}
vcompclk compclk_source 0 0

* DAC at rest
vmsb2 msb2_source 0 0
vmsb1 msb1_source 0 0
vmsb0 msb0_source 0 0

* Levels at x
* Every level follows a dark conversion. The previous level reaches the next
* conversion by far more than alpha allows, through the swing of BR into the floating
* BS and through the slowly settling common mode of P and N, and one dark conversion
* in between removes it. Conversion 0 is dark and settles the plates from the
* operating point, conversion 1 is the dark reference, and the levels follow from
* conversion 2 on. Each level is set while the pixel is deselected and returns to
* the reset level at cycle 9.
vx50 level x1 pulse(0 0.05 {t0+2*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx100 x1 x2 pulse(0 0.1 {t0+4*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx150 x2 x3 pulse(0 0.15 {t0+6*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx200 x3 x4 pulse(0 0.2 {t0+8*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx210 x4 x5 pulse(0 0.21 {t0+10*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx250 x5 x6 pulse(0 0.25 {t0+12*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx300 x6 x7 pulse(0 0.3 {t0+14*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx350 x7 x8 pulse(0 0.35 {t0+16*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})
vx400 x8 0 pulse(0 0.4 {t0+18*tper-5*tclk} {tedge} {tedge} {14*tclk-tedge} {40*tper})

.tran 1n {t0+18*tper+25*tclk} 0 4n

.control
save v(xcol.p) v(xcol.n) v(col)
run
let tclk = 31.25e-9
let tper = 32*tclk
let t0 = 11*tclk
let pn = v(xcol.p) - v(xcol.n)

* x from the line at the two releases, as the column bench reads it, and P - N just
* before the first strobe
compose level_mv values 0 0 50 0 100 0 150 0 200 0 210 0 250 0 300 0 350 0 400
let count = length(level_mv)
let x_read = vector(count)
let pn_read = vector(count)
let j = 0
while j < count
  let start = t0 + j*tper
  let t_vs = start + 8*tclk - 0.5e-9
  let t_vr = start + 20*tclk - 0.5e-9
  let t_strobe = start + 24*tclk - 0.5e-9
  meas tran col_vs find v(col) at=$&t_vs
  meas tran col_vr find v(col) at=$&t_vr
  meas tran pn_strobe find pn at=$&t_strobe
  let x_read[j] = col_vr - col_vs
  let pn_read[j] = pn_strobe
  let j = j + 1
end

* alpha from 200 mV and 210 mV
let alpha = (pn_read[10] - pn_read[8])/(x_read[10] - x_read[8])
echo "alpha = $&alpha"

* error of each level against the dark reference
compose judged values 1 2 4 6 8 10 12 14 16 18
let worst = 0
let position = 0
while position < length(judged)
  let j = judged[position]
  let level = level_mv[j]
  let error = 1000*((pn_read[j] - pn_read[1])/alpha - (x_read[j] - x_read[1]))
  echo "sampling x $&level error $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  let position = position + 1
end
echo "sampling_error_mv = $&worst"
quit
.endc
.end
