Level-dependent sampling error at x, the column on its own sequence with the DAC at rest
.include spice/column.spice
.include spice/pixel.spice
.include spice/row_driver.spice

.param tper='32*tclk'
.include benches/systematic_core.inc

* Column sequence, one conversion every tper
* The held sample is read from the plates in cycle 20, after both bottom plates are
* released and while AZ still holds P and N at the preamp's balance. Read as P - N after
* the short, x would sit up to 200 mV from balance at the preamp's inputs, whose
* capacitance there bends P - N against x by about 1 mV at ss_cold. No decision of the
* column sees that, because every decision is made near balance. What the held charge
* meets after AZ opens lands in the coarse deck's steps, which are read near balance.
* The preamp outputs are still shorted from cycle 22 to 24 and the latch is never
* clocked, so each conversion leaves the history it left before.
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
save v(xcol.p) v(xcol.n) v(xcol.bs) v(xcol.br) v(col)
run
let tclk = 31.25e-9
let tper = 32*tclk
let t0 = 11*tclk

* x from the line at the two releases, as the column bench reads it, the x that Cs and
* Cr hold, (P - BS) - (N - BR), just before AZ opens, and each bottom plate against the
* line at the end of its window
compose level_mv values 0 0 50 0 100 0 150 0 200 0 210 0 250 0 300 0 350 0 400
let count = length(level_mv)
let x_read = vector(count)
let x_held = vector(count)
let j = 0
while j < count
  let start = t0 + j*tper
  let t_vs = start + 8*tclk - 0.5e-9
  let t_vr = start + 20*tclk - 0.5e-9
  let t_held = start + 21*tclk - 0.5e-9
  meas tran col_vs find v(col) at=$&t_vs
  meas tran col_vr find v(col) at=$&t_vr
  meas tran bs_vs find v(xcol.bs) at=$&t_vs
  meas tran br_vr find v(xcol.br) at=$&t_vr
  meas tran p_held find v(xcol.p) at=$&t_held
  meas tran n_held find v(xcol.n) at=$&t_held
  meas tran bs_held find v(xcol.bs) at=$&t_held
  meas tran br_held find v(xcol.br) at=$&t_held
  let x_read[j] = col_vr - col_vs
  let x_held[j] = (p_held - bs_held) - (n_held - br_held)
  let level = level_mv[j]
  let lag_bs = 1000*(bs_vs - col_vs)
  let lag_br = 1000*(br_vr - col_vr)
  echo "window x $&level bs $&lag_bs br $&lag_br"
  let j = j + 1
end

* error of each level against the dark reference
compose judged values 1 2 4 6 8 10 12 14 16 18
let worst = 0
let position = 0
while position < length(judged)
  let j = judged[position]
  let level = level_mv[j]
  let error = 1000*((x_held[j] - x_held[1]) - (x_read[j] - x_read[1]))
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
