# Design notes

Each entry is a failure met while building the column, with what caused it and what fixed it. Figures are from schematic simulations at the corner named.

## Pixel and column bench

**The replica photodiode missed x by up to 60 mV.** The first column bench set the photodiode level from a replica pixel held at DC. At tt the inputs came out at 32 mV and 188 mV for targets of 92 mV and 225 mV. The replica has no reset feedthrough and no bootstrapping of the floating PD node through the follower's gate when SEL_B and the column line move. The bench now runs a preamble of four conversions, reads x of two of them from the column line and fits x = a·target + b, then resets the controller and runs the judged sequence with the corrected targets.

**The first calibration saw other neighbours.** The fit first used a conversion that followed the dark one, while in the judged sequence A always follows B. That left A about 0.9 mV off. The preamble now converts B, A, B, so the two fitted conversions have the same neighbours as the judged ones.

**The column line was still creeping when the sample was taken.** At ff_hot COL still rose by about 2 mV over the last cycle of the Vs window, and Vr fell by about as much, because the minimum-length reset pfet leaks into PD at 85 C. With L = 0.5 the change over that cycle is 0.05 mV.

**The first judged input landed off its cell centre.** The calibration saw conversions whose neighbour is the other input, but the first judged conversion follows the dark one. At ff_hot it landed 1.8 mV from its target, so the printed margin was 0.17 LSBm there, against 0.47 LSBm for the rest. The placement notes below give the fix.

**The column bench took 9 to 10 minutes a corner.** A run of 24 µs needed about 2700 time points a microsecond, most of them restarting after the four corners of the analog clock source in every cycle, although the clock feeds only the co-simulated controller. The clock is now a digital oscillator, which halved the run time.

**Coincident breakpoints stalled the time step.** With the digital clock the run stopped at 19.8 µs with "timestep too small" at the end of an edge of the input-order source. That corner fell on the same instant as the AZ edge out of its bridge, one nanosecond after a clock edge. Every bench edge that is not a controller output now sits half a cycle away from the clock.

**Trapezoidal ringing scattered the inputs.** Once the time steps between controller events grew, the same input landed anywhere within ±3 mV of its target (221.7 mV to 227.4 mV for 225 mV at ff_hot), and one code was judged wrong for an input 0.07 LSBm from its threshold. Trapezoidal integration rings on nodes whose time constant is far below the step, such as the bench's 1 ns hold nodes. With gear integration the same run places every input within 0.2 mV of its target and the scatter is below 0.1 mV.

**The column bench still set the length of CI.** With the drawn cells extracted, one run at tt took 4.4 minutes (145,600 Newton iterations over 51,000 time points, 67 % of it in device evaluation), and CI runs it 16 times. Three changes, each checked against the run before it at tt, brought a run to about 2.8 minutes:

| change | iterations at tt | what it cost |
|---|---|---|
| none (commit 43429ca) | 145,600 | |
| time step capped at 4 ns instead of 1 ns, gear integration kept | 113,700 | x of the same input scatters by 0.05 mV instead of 0.03 mV. An 8 ns cap gave 111,300 iterations and was not taken |
| the sampler copy that measured its on-resistance moved to a DC deck of its own (sampler_ron) | 18 of 241 devices fewer | nothing. The DC sweep gives 49.7 kΩ at ss_cold where the ramp in the transient gave 50.8 kΩ |
| one Newton step a placed input instead of two, so the preamble holds five conversions instead of seven | 7 % less simulated time | worst placement 0.028 LSBm over the four corners and both input pairs, against 0.031 LSBm before |

Saving only the figures' nodes cut the memory of a run from 550 MB to 200 MB but not its time. Slower hold nodes in the bench (10 ns instead of 1 ns) did not cut the iterations either, so the time steps follow the controller's edges and the latch, not the bench.

## Input placement

**The placement held only for the bench's own two inputs.** At other fine-cell centres and in mismatch samples the two-point fit put inputs 0.09 to 0.35 LSBm from a threshold, and in one sample at tt an input landed 2.2 mV low and came back as a wrong code. A single correction step leaves the curvature of x against the target, so each input now takes two Newton steps in a longer preamble, and the checker counts an input more than 0.1 LSBm from its centre as misplaced rather than correct.

**The photodiode servo could only discharge PD.** The column line falls through the whole photocurrent window and pulls PD down through the follower, about 16 mV a cycle at tt. Once PD reached the replica's level the current stopped but PD kept falling, so x bent against the target and 0.5 LSBm came out at 3.8 mV whatever the target. The servo now also pushes current back into PD (up to 1 µA), so PD follows the replica to the end of the window.

**The dark conversion after a reset is not dark.** RST_B stays low while the column line falls to 0 V. When the next conversion selects the row, the column line rises 1.2 V and bootstraps PD 0.24 V above VDD, which gives x = −184 mV at tt. The preamble's dark conversion came after a reset of only 4.5 cycles, where the column line fell only to 0.49 V, so it could not stand for the judged start. The first reset now lasts 24.5 cycles, and preamble conversions 1 and 2 repeat the judged start (dark, A, B) at the targets of conversions 3 and 4, whose differences correct the first judged A and B alone.

**The target followed the last conversion's reset level.** That level depends on BR's voltage before its window, which the sampler does not fully erase at ss_cold. BR started 172 mV apart in the preamble's dark conversion and in the judged one, so their reset levels differed by 0.2 mV and the first judged input landed up to 0.08 LSBm low in one sample. The target is now referred to a replica pixel held in reset.

**The checker read COL across the sampler's kick.** At the releases COL kicks by −0.07 mV (SHS) and +0.22 mV (SHR) at tt, and interpolating across the edge on the 1 ns grid picked up half of each kick. The checker now reads COL at the last point before each edge.

**ngspice ran the column transient twice.** In batch mode it reruns the deck's `.tran` after a `.control` block that has its own `run`. A `quit` at the end of the block stops this and halves the run time.

**The first guess moves with the clock.** The offset of x against the target is −121 mV at 1 MS/s and −41 mV at 2 MS/s (tt), so each deck sets its own first guess. With one shared guess the 2 MS/s preamble missed by 79 mV.

## DAC

**An inline expression in echo voids the run.** ngspice rejects `$&(...)`, so each value is computed with `let` first.

**The DAC bench was too slow for 160 samples.** A 0.1 ns maximum step with tight tolerances took about 13 s a sample. A 1 ns step with reltol = 1e-5 gives the same levels within 1e-5 LSBm in about 2.3 s.

**The offset ties leaked into P and N.** With the real preamp as the load of the DAC bench, P − N drifted 1.9 mV over 720 ns at tt. An open pfet_01v8_lvt tie at Vgs near zero, once its preamp output sits near VDD, passes about 2 nA. The pfet half of each tie is now a regular pfet_01v8 (0.1 pA in the same state), and the lvt nfet half alone conducts over the whole common-mode range. The drift fell to 0.23 mV in that bench.

## Comparator

**Slow common-mode settling.** With AZ on and a fixed tail, only the load diodes restored the common mode of P and N. The error P(cycle 8) − N(cycle 20) referred to x was 1.06 mV at tt with the first common-mode feedback, whose pairs slewed at 1.4 µA. Pair tails of 3.2 µA with W/L = 24 bring it to 0.013 mV at tt and 0.10 mV at ss_hot.

**Mirror ratio.** An nfet_01v8 with L = 4 sinks about 1.24 µA per µm at large W, not 1 µA. The first tail overfed the branches, the feedback pairs sat at 86/14 and the common-mode loop gain fell to about 1 dB. The tail is sized for the measured ratio.

**Tail headroom.** With an nfet_01v8 W = 4 L = 1 input pair the tail had 130 mV at ss_cold. An lvt W = 6 L = 0.5 pair and a slightly wider diode give 170 mV.

**Input capacitance.** A W = 8 L = 1 input pair cut alpha from 0.566 to 0.534. The pair is back at W = 6 L = 0.5.

**Unequal latch output load.** Only one latch output drove the inverter chain, which gave a 10 mV systematic latch offset (0.8 mV at P − N at ss_hot). A matching dummy chain on the other output removed it.

**Time step in the comparator bench.** With a 1 ns maximum step ngspice resolved the regeneration wrongly and showed a false 0.6 mV offset at ss_cold. The deck caps the step at 0.1 ns.

**A longer step cap in the comparator bench.** To cut the cost of its 20 samples a corner, the deck was run with a 0.2 ns cap. At tt and ss_cold the offsets of four samples agreed with the 0.1 ns ones within 0.02 mV and the run took half the time, but at ff_hot they moved by up to 0.13 mV (−1.34 mV against −1.47 mV). The cap stays at 0.1 ns.

**Latch mismatch.** L = 0.15 regenerative devices and a 2.5 µm² input pair gave a latch trip sigma of about 4.5 mV. L = 0.3 devices and a 4 µm² pair give about 2.5 mV. We took the latch pair for the largest offset term, but the offset split below shows the preamp pair larger at tt and the latch's regenerative pfets larger at ff_hot.

**Smaller feedback devices.** Shrinking the common-mode feedback inputs to lighten P and N raised the worst release error at ss_hot to 0.47 mV, so they stay at W = 12 L = 0.5.

**No probe access to the cancellation loop.** The offset ties sit inside the preamp cell. The loop bench holds the cell's own ties open and closes the loop through kit copies of them outside the cell, with the Tian probes in series. A second copy of the cell with its ties closed checks that the operating point is the same.

**The two-stage preamp (first cut of the present comparator).** Loads that held the plates near 1.1 V at ss_cold left both offset ties nearly off, and the release error was 14 mV, so the second stage has regular-pfet loads that hold the plates at 0.62 V to 1.06 V. Second-stage loads in moderate inversion restored the common mode with a 95 ns time constant (release error 9.7 mV), so they work in weak inversion. Diodes alone in the first stage left the second tail 0.07 V at ss_cold, so part of the first stage's current comes through VBP sources. A 4 µm second pair's gate-drain capacitance, multiplied by the second gain, slowed the first stage to 5.7 ns, so the pair is 2 µm with neutralizing devices, which cost about 3° of the offset loop's margin. Split into two halves, the second tail carried a different current and slowed the output by 0.3 ns, so it is one device. A regular latch input pair at the lower common mode of 0.62 V took 13.7 ns to decide at ss_cold, so the latch pair is lvt with a 1 µm first-stage tail.

**The second stage's outputs remembered the last decision.** The first two-stage cut equalized only the first stage's outputs while PEQ was high. The second stage's outputs, which are also the latch's inputs and the nodes the offset ties return to, kept part of the previous decision's swing at the next strobe. At ff_hot the column bench then returned 1 for 2 in a conversion whose input lay 2.9 mV below t(2, 1) (17 of 18), and with the schematic cells 17 and 14 of 18. A fit of P − N at each strobe against x − t left residuals of 2 mV to 2.5 mV at the second and third decisions at ff_hot, against 0.3 mV at the other corners. An equalizer on the second stage's outputs gave 18 of 18 on the schematic at ff_hot in both column runs. Drawn as nfet and pfet halves at the ends of the second stage's rows, it raised the output time constant at ff_hot to 10.3 ns and moved the mean offset to −0.7 mV, because the PEQ_B track ran beside one first-stage output only. With the nfet halves alone the time constant was 9.6 ns, but the column at ff_hot still returned 17 and 16 of 18, because after a decision both outputs sit high and the nfets barely conduct there. The design therefore keeps both halves and misses the own 10 ns row at ff_hot, which is listed.

**The first drawing of the two-stage preamp was unbalanced.** It put 1.5 fF more on OUTP and 1.0 fF more on MIDP than on their twins, which gave −0.31 mV of nominal offset. Trimmed track lengths and channel orders brought it to −0.05 mV.

**Twenty samples cannot resolve a sigma near 0.3 mV.** The same two-stage design gave 0.21 mV at tt with one extraction order and 0.40 mV with another, and 40 samples gave 0.33 mV. The layout was not chosen by which draws looked better.

## Controller

**vlnggen names its library after the first .v file.** With only .sv sources it wrote a hidden file named `.so`. The make rule links the wrapper in as `controller_cosim.v` and passes `-sv`.

**Reset at time zero in co-simulation.** d_cosim starts every output at 0 and Verilator saw no falling edge on rst_n, which starts low, so sel_b stayed low until the first clock edge. The library is built with `--x-initial-edge`, and the reset acts on the first evaluation.

**ngspice exits 0 when vlnggen or d_cosim fails.** make deletes the old library and checks that the new one exists, and the smoke test looks for the library error and for every figure.

**Testbench race.** A strap change keyed on the reference model's cycle at the same rising edge never fired. It now happens mid-cycle.

## Noise

**Noise runs aborted.** ngspice aborts .noise when the named input source has no AC value. Each input source of the noise deck now carries `ac 1`, and the alpha measurement uses its own quiet source for the N-side bottom plate.

## Power

**The common-mode feedback took most of the column's power.** The first cut drew 28.3 µW at tt, and 19.5 µW of it went into the preamp. Each feedback pair had a 3.2 µA tail and sent the reference half of it straight to ground. We kept the pairs but sent their reference halves into an nfet diode that a 1:4 mirror copies into the preamp tail, while the plate halves still return to the tail. The attempts, each checked with the short benches at all four corners before the column ran:

| attempt | change | preamp at tt | column at tt | what it showed |
|---|---|---|---|---|
| 1 | pairs of 0.6 µA at W/L = 8, 1:4 mirror into the tail, fixed tail cut to 2.2 µA | 5.6 µA | 18.8 µW, 18 of 18 | common-mode loop 14 dB with a 3.7 MHz crossover (13.7 dB and 3.8 MHz before), release error 0.030 mV at ss_cold and 0.087 mV at ss_hot without mismatch |
| 2 | as 1, with the VBP branch and the common-mode reference halved (0.25 µA and 0.22 µA) | 5.4 µA | 18.1 µW, 18 of 18 at every corner | release error 0.015 mV at ss_cold without mismatch and at most 0.068 mV over 20 samples there, comparator offset at most 0.84 mV over 20 samples a corner, phase margins above 93° (cancellation) and 97° (common mode) |

Attempt 2 is the design. The column load keeps its 2.2 µA, because the cut above was enough and the follower's settling stays as it was.

**The bias reference paid for the larger array and comparator.** Each column took 1 µA into its reference diode and 0.24 µA into the VBP branch, 2.3 µW at tt, for gate voltages that need far less. The reference now takes 0.25 µA and the VBP branch about 0.13 µA, with the same gate voltages. The first cut used single L = 8 and L = 13.4 devices, which fall in other model bins than the L = 4 sinks, and the sinks moved enough to raise the preamp gain from 12.4 to 13.9. Stacks of L = 4 halves kept the bins but ran every sink 7.5 % high, because the lower half works at a small drain voltage. Widening the reference halves to 0.545 µm and the VBP halves to 0.54 µm brought the column load to 2.265 µA (2.264 µA before) and the preamp's pfet sources to 1.526 µA (1.534 µA) in an operating-point run at tt. The column bench at tt then took 18.7 µW, 1.7 µW less, with 18 of 18 codes (`signoff sim signoff/column.toml column --corner tt`, schematic bias, drawn array and comparator of that time). The output time constant at ss_hot went from 9.2 ns to 8.9 ns.

## Layout

**The drawn outputs slowed the preamp.** The schematic's output node is about 16 fF with the latch's gates on it. The first drawing of the preamp added about 8 fF of wiring to each output, and the time constant rose from 6.1 ns to 9.0 ns at tt and 10.6 ns at ss_hot on the cell alone. With the drawn latch on the outputs it was 11.6 ns at ss_hot, against the 10 ns that the strobe timing allows. Each femtofarad to ground costs about 0.35 ns, and each femtofarad between the two outputs about 0.7 ns. The attempts, each run with `preamp_loop` on the drawn cells:

| attempt | change | output time constant at ss_hot | what it cost |
|---|---|---|---|
| 1 | preamp redrawn: input fingers of 1.5 µm sharing one drain, metal 1 kept only at the stub end of the output strips, TAIL between the two output tracks, the loads' VDD from the row above | 9.9 ns on the cell, 11.6 ns with the drawn latch | nothing |
| 2 | load diodes L = 2.8 to 2.0 and the reference diode L = 5.6 to 4.0, the same current density | 9.7 ns | gain 13.8 to 12.4, output common mode 1.32 V at ff_hot (1.23 V before) |
| 3 | latch redrawn: inputs on narrow metal 2 over their own fingers, each drain on its own riser, OP and ON on shielded tracks of their own | 9.2 ns | nothing |

The higher common mode of attempt 2 widened the comparator offset at ff_hot on the schematic (sigma 0.82 mV against 0.42 mV, worst 1.91 mV of 20 samples). A diode of L = 2.4 gave 1.25 V and sigma 0.51 mV, but 10.7 ns before attempt 3. On the extracted cells, with the first latch drawing, both lengths gave a worst offset of 1.2 mV over the same 20 samples at ff_hot, so the design keeps L = 2.0.

**A control track crossed one input.** In the first preamp drawing the AZ and PEQ control tracks crossed the INP trunk but not INN. The AZ_BUF edge at the end of cancellation then put 2.2 mV of systematic offset into the comparator. The control tracks now cross both trunks alike. An imbalance of 0.7 fF between OUTP and OUTN gave 0.25 mV, and the outputs are now within 0.12 fF. On the present cells the offset split measures 0.73 mV/fF of imbalance at tt and 1.08 mV/fF at ff_hot.

**The first latch was three times slower at ss_cold.** With 15 fF on OP and ON and 4 fF of OP-to-ON coupling, the decision for ±1 mV took 4.3 ns at ss_cold against 1.5 ns on the schematic. OP and ON now run on their own tracks between shields, which brought the coupling to 1.3 fF and the decision to 3.4 ns. A difference of 0.01 fF between the DIP-to-OP and DIN-to-ON couplings moves the ±1 mV decision times apart by about 0.2 ns at ss_cold, so both pairs are routed with mirrored spans.

**Driver tracks acted as pieces of units.** A TP1 track beside the P comb coupled 0.175 fF to P and made a 0.04 LSBm step at level 2. Parallel metal 2 tracks at minimum spacing coupled several femtofarads over 40 µm (BR to DP2 12.6 fF, BS to DN1 4.3 fF). A VREFN track now runs between BS and its neighbours, and BS escapes upwards to its own bus so that no BR track crosses it.

**The bridge was sized for the estimated X load.** The schematic's bridge of w = 3.09 assumed 4.5 fF on X. On the extracted array level 8 came out +0.035 LSBm high at tt with mismatch off, and the sensitivity was 0.34 LSBm per fF of bridge, as planned. The bridge is now w = 3.06 in the schematic and the drawing. The schematic alone therefore has no X load beside a bridge sized for one, and its shift levels are no longer a design figure.

**The shift levels bowed at ss_hot.** With the L = 2.8 load diodes, the extracted array without mismatch gave level errors that rose to 0.14 LSBm at k = 4 and fell to 0.09 LSBm at k = 8 at ss_hot, while at tt they stayed under 0.04 LSBm. The schematic showed the same bow. With the L = 2.0 diodes the preamp holds P and N at 0.95 V instead of 0.88 V at ss_hot, and the levels stay within 0.031 LSBm there (0.038 LSBm at ff_hot, the worst corner). The bow therefore followed the preamp's input operating point, most likely a capacitance on P and N that changes with the plate voltage, but we have not traced which device.

**The comparator's worst sample no longer fits the margin at x.** On the extracted cells the comparator's signed offset spreads 0.50 mV to 0.52 mV (one sigma over 20 samples) at tt, ss_cold and ss_hot and 0.74 mV at ff_hot, against about 0.43 mV on the schematic before the diodes were shortened. The worst sample, 1.52 mV at P − N at ff_hot, still meets its 2 mV row, but the drawn array loads P and N with about 70 fF of its own (25 fF to the VREFN guards and dummies, 11 fF from P to N, 10 fF to VSS), so alpha fell to 0.53 there and the sample is 2.87 mV at x, above the column rows' 2.78 mV margin. This is not fixed. The diode length trades it against the output time constant: L = 2.8 gave 1.27 mV (sigma 0.62 mV) at ff_hot on the same drawn cells but 10.9 ns at ss_hot. More preamp current, which we have not tried, would cost the 21 µW margin row. The budget is listed in the pending list.

**Wide top plates follow the wide-metal rules.** A 5 µm top plate counts as wide metal 4 (over 3 µm) and needs 0.4 µm to unrelated metal 4 (met4.5b). The XP and XN strip leaving the bridge's tab was 0.37 µm from the P or N plate, so the via3 sits at the tab's outer end and the strip starts 0.105 µm out. Two X joins met at the corner of a wide plate (met4.5a), and the upward join now leaves from the middle of the plate. Magic's full rules found no error in the array drawn at 3, 4, 5 and 6 µm units; the kit's KLayout deck and LVS ran at 5 µm and at the 4 µm of the design.

**Magic traps.** `magic::gencell` places a device by its bounding box, not its gate, so each script offsets it (0.13 µm for an nfet, 0.44 µm with the gate contact below, 0.18 µm by 0.31 µm for a pfet). A pfet gate drawn over an n-tap extracted as a varactor, which ngspice rejected with "internal check of parse tree". A via4 whose centre sits on a half grid comes out 1.175 µm wide and fails via4.1, so its origin is snapped first. Tracks narrower than their via landings leave notches that fail met2.2 and met3.2, so tracks are as wide as the landings or end in pads. `signoff extract` writes no netlist when LVS fails, so trial edits were extracted with Magic directly.

## Benches

**The noise bench held its amplifying preamp off the operating point.** The copy of the preamp that stands for the decision holds P and N through noiseless ties to the levels of the copy in offset storage. With 1 TΩ ties, 0.06 pA (tt) to 0.28 pA (ff, 85 C) of junction leakage from the open offset and X ties pulled P and N 63 mV to 283 mV low. The preamp gain then read 7.7 at tt and 4.0 at ss_hot instead of about 13, and at ff_hot the input pair was cut off and the estimate read several millivolts. The ties are now 1 GΩ, and alpha and the gain are taken at 100 kHz, above the 260 Hz pole that the ties make with the array. The gain is 13.5 to 14 at every corner, and the estimate fell from 0.58 mV to 0.50 mV at tt.

**The dac deck read the two-stage preamp in saturation.** The deck loads the array with the preamp and steps the shift units with P − N far from balance. Amplifying there, the two-stage preamp saturated on steps of 3 mV to 25 mV at P − N, and the charge that its stages put back through the input pair bowed the transistor levels by about 0.1 LSBm (+0.11 LSBm at k = 5 at tt) against a flat model, which missed the 0.1 LSBm of model_agreement at tt and ss_cold. In the column PEQ shorts both stages' outputs while the DAC moves and every decision is made near balance, where the input capacitance is linear and divides x and the DAC steps alike. The deck now holds PEQ high, and the agreement is 0.0015 LSBm at tt.

**The mismatch samples draw a sixth of the MIM card's unit mismatch.** The combined models that every bench loads give the MIM a sigma of 0.47 %·µm/√area, 0.15 % for a 3 × 3 µm unit, while the kit's MIM card gives 2.8 %·µm/√area, 0.93 %. The shift_levels row therefore understated the unit spread. The dac_card deck adds the difference, 0.918 % of a unit times the square root of the group's units, as one capacitor beside each group, in mismatch samples only. Its own row holds the worst shift level to 0.25 LSBm over 20 samples a corner, and it gave at most 0.13 LSBm (ff_hot).


## Model

**The first model missed its full-scale levels by 0.42 LSBm.** The first parameter extraction took every MIM out of the measured capacitance matrix at its lone value and left the rest as parasitics. At tt the 63 code thresholds then lay within 0.07 LSBm of ideal, but the nine full-scale levels were all 0.42 LSBm low, and the worst of 100 draws was 0.68 LSBm against the 0.5 LSBm row. Each drawn unit couples about 0.93 fF from its via2 tab and metal 2 to its own top plate (P to DP2 3.72 fF for four units, P to DP0 0.93 fF, XP to each TP net 0.85 fF to 1.24 fF), so every unit is in effect 4.7 % larger and the ratios hold. The termination unit's share sat in the P-to-VREFP coupling and stayed behind when the model moved the unit for the full-scale level. Its share cannot be told apart from other couplings to the reference net (N to VREFN holds 21.5 fF of guards and dummies), so the model now gives the termination unit the mean of its side's MSB units and moves it with the unit. The worst draw fell to 0.44 LSBm at tt.

**The bridge typed as 3.6 µm shows only in the model's rows of the column.** A bridge of w = 3.6 µm in both the schematic and the drawing makes each shift unit weigh about 13 % more than a ninth of an MSB unit, and the levels reach 1.12 LSBm at k = 8. The model sees it through the extracted netlist and still agrees with the transistors (0.001 LSBm at tt), while its thresholds reach 0.88 LSBm. This is the planted fault bridge_width_typo of the column's configuration, which must fail model_thresholds.

## Systematic terms and yield

**Far from balance the preamp outputs pull P and N.** The first sampling and coarse decks read P − N a cycle after the preamp outputs were released, as the column strobes. With the DAC at rest P − N lies up to 200 mV from balance there, the outputs run to the rails, and the input pair's gate-drain capacitance carries that swing back onto P and N. The local gain from x to P − N rose from 0.50 near balance to 0.53 at 200 mV, and the decks read 5 mV to 7 mV of sampling error and coarse-step gain error, most of which cancelled in their sum. A decision of the column happens near balance, so the decks now keep the outputs shorted through each read. The sampling error fell to 0.37 mV to 0.65 mV and the coarse-step gain error to 0.78 mV to 1.16 mV. Both terms still rest on readings far from balance, where the preamp's input capacitance is not the one at a decision, so their sum is only as good as that superposition. A search for the threshold at each code would avoid it at several times the cost.

**The coarse step misses its budget at the slow corners.** Read against the sampling path's own gain, the settled step of code 7 lies 1.16 mV (ss_cold) and 0.78 mV (ss_hot) from 350 mV, with the sampling error adding 0.5 mV at ss_hot, against the 0.3 mV that the plan gave coarse-step gain and settling together. The cause has not been traced. The row is listed, and the column yield carries the measured figure. Traced since: the step at code 4 is the array's MSB 2 group, whose nets couple 0.24 fF (DP2 to N) and 0.15 fF (DN2 to P) to the other side's plate and leave it 0.115 % light (−0.2 mV at x at tt), and the slope in n was the sampler.

**The sampled x came out 0.2 % large.** Both halves of the minimum transmission gate dump channel charge on BS that falls with Vs, so their level-dependent parts add instead of cancelling, which cost −0.39 mV at code 7 at tt. At ss_cold the minimum switch also left BS 0.40 mV behind the line at the end of the Vs window (1.0 mV after a bright conversion). The Vs and Vr gates are now three times as wide with half-width dummies on the opposite phase.

**The systematic decks read far from balance.** Each carried the bow of the preamp's input capacitance (0.4 mV at tt and about 1 mV at ss_cold), which cancelled in their sum and hid a release error at ss_hot. The coarse deck now samples each code's own level and reads its step near balance, and the sampling deck reads the held x from the plates before AZ opens.

**The previous pixel reaches the next conversion.** A 400 mV pixel moves the next dark conversion by 0.3 mV at P − N (0.57 mV at x), and a search whose DAC returns to rest together with AZ moves the next conversion by 0.27 mV. The common mode of P and N settles slowly during AZ (a time constant near 125 ns at tt), and BS is released 12 cycles before BR, so the drift between the two releases lands on BS alone. The sampling and coarse decks put a dark conversion before every measured one, which removes it by more than a thousand times. The column bench's inputs alternate and are placed with that history, so its codes include it, but no budget line covers it beyond the 0.15 mV given to c(BS, BR).

**At 2 MS/s the top plates were still settling when Vs was sampled.** The 2 MS/s bench returned 4 for 5 in conversion 14 (B, k = 5) at tt and at ss_cold. At its last strobe P − N was −0.17 mV, where the 1 MS/s bench sees +1.4 mV, and the latch followed it with COMP 5.4 ns ahead of the capture edge, so neither the latch nor the controller's timing is at fault. Every B conversion at 64 MHz carries P − N about 1.6 mV low from the moment BS and BR are shorted. Each Vs window starts with BS stepping from the last conversion's shorted level, and at the end of the eight-cycle window (125 ns) the offset-storage loop and the common-mode feedback still held both plates 2.2 mV below their final level, against 0.12 mV at 1 MS/s. That error is frozen into Cs at the SHS release. In A conversions the errors on P and N nearly cancel. The fix belongs to the preamp (a faster common-mode loop) or the timing (a longer Vs window), and neither was made, so the stretch row stays missed.

**Ten comparator samples read a low sigma.** The yield bench takes the comparator's sigma from ten mismatch samples to keep its cost near 6 minutes a corner in CI. At tt they give 0.44 mV at P − N against 0.52 mV from the 20 samples of the comparator_offset row, inside the 90 % interval of ten samples (0.73 to 1.65 times the estimate). The bench prints the yield at the upper end of that interval beside the row's figure, and the README gives the yield with the 20-sample sigma as well.

## Unit size and comparator for the column yield

We chose the unit size and the comparator together from the column yield. `tools/yield_study.py` draws the ideal array at a given unit size with a Gaussian comparator offset and one common systematic error at x (1000 draws, seed 1, the model's card matching). It gives these shares of columns whose 63 decided thresholds lie within 2.78 mV:

| unit | systematic at x | sigma 0.4 mV | 0.5 mV | 0.6 mV | 0.7 mV | 0.95 mV | 1.39 mV |
|---|---|---|---|---|---|---|---|
| 3 x 3 µm | 0.3 mV | 97.8 % | 96.9 % | 96.2 % | 94.5 % | 90.2 % | 80.3 % |
| 3 x 3 µm | 0.5 mV | 96.6 % | 95.8 % | 93.9 % | 93.3 % | 89.0 % | 78.3 % |
| 4 x 4 µm | 0.3 mV | 99.8 % | 99.6 % | 99.2 % | 98.3 % | 95.4 % | 85.4 % |
| 4 x 4 µm | 0.5 mV | 99.0 % | 98.8 % | 98.0 % | 97.1 % | 93.7 % | 84.5 % |
| 4 x 4 µm | 1.0 mV | 96.4 % | 94.9 % | 93.1 % | 91.8 % | 86.8 % | 78.3 % |
| 5 x 5 µm | 0.3 mV | 100.0 % | 99.9 % | 99.8 % | 99.5 % | 96.5 % | 88.0 % |
| 5 x 5 µm | 0.5 mV | 99.9 % | 99.8 % | 99.5 % | 98.1 % | 95.8 % | 87.2 % |
| 5 x 5 µm | 1.0 mV | 98.7 % | 97.6 % | 96.5 % | 94.6 % | 90.0 % | 81.9 % |
| 6 x 6 µm | 0.5 mV | 100.0 % | 99.9 % | 99.9 % | 99.4 % | 96.3 % | 88.3 % |

The yield alone points at 5 x 5 µm units with sigma near 0.5 mV at x and systematic terms near 0.5 mV. The power split was written from gm/C before the comparator's topology was chosen. One stage with a gain of 25 at a 7 ns output time constant into the 48 fF of the latch side needs about 170 µS, or 6 µA a side in weak inversion, against 2 µA. Two stages fit: the first drives only the second pair's gates and wiring (about 20 fF, gain 5 at 3 ns, 1.2 µA a side) and the second drives the latch (gain 5.5 at 6 ns, 1.7 µA a side). Together they take about 5.8 µA, which fits beside the 5.4 µA of the old preamp only if the common-mode feedback and its reference (1.4 µA) go, so the second stage's loads must set the common mode of the plates themselves. The bias reference was cut first (section Power) to make room.

**Attempt 1: 5 x 5 µm units.** The array was redrawn at 5 x 5 µm (53 fF a unit) with every row of its configuration met, and the two-stage comparator gave a sigma of 0.39 mV to 0.50 mV at P − N over 20 samples a corner with that array on its plates. The sampling path then failed. Each Vs window starts with BS stepping from the last conversion's shorted level, which kicks P by about 0.57 of the step, and the larger Cs also dumps more charge into the column line, which only the 2.2 µA column load can remove. At the end of the eight-cycle window the common mode of P and N still carried several millivolts of that kick, and it is frozen into Cs. The sampling deck read 13.8 mV at tt and 21 mV at ss_hot with the old preamp, and 1.8 mV at tt and 5.4 mV at ss_hot with the two-stage preamp (schematic cells, `signoff sim signoff/column.toml sampling --schematic`). Twice the column-load current (4 µW) still left 2.1 mV at ss_hot.

**Attempt 2: 4.5 x 4.5 µm units.** With 0.55 µA more in the column load the sampling error at ss_hot was 2.2 mV on the schematic, so the power row could not pay for it.

**Attempt 3: 4 x 4 µm units.** The sampling error at ss_hot was 1.0 mV on the schematic and 1.6 mV with the drawn cells, against 0.30 mV to 0.38 mV at the other corners. Two more faults came with the smaller array. The array's own BS-to-BR coupling rose to 0.32 fF, above its 0.3 fF row, at every unit from 3.5 µm to 4.4 µm (0.284 fF at 3 µm, 0.245 fF at 4.5 µm). Starting the escape tracks 0.5 µm into their columns instead of 0.1 µm brought it to 0.276 fF. The array is also the offset loop's compensation, and with 4 x 4 µm units the two-stage loop had 58° at tt and 54° at ss_cold and ff_hot, below the 60° row. First-stage diodes of W/L = 0.84 instead of 0.35 lower the first gain by about a quarter and move that stage's pole up, which gave 62° to 71°, but the comparator's sigma rose to 0.47 mV to 0.54 mV at P − N. This is the design.

The trade that limits the yield is the sampling of Vs. Every step up in unit size cuts the units' mismatch but slows the plates' recovery from BS's kick, whose cure is current in the preamp's second stage and in the column load, in proportion to the array. The comparator's sigma is held by the same loop, because its first gain must stay low enough for the loop's phase margin with the array as its only compensation. The two-stage preamp also doubled the input-referred noise estimate (0.93 mV at tt against 0.51 mV), because the wider loop lets more of the release noise through, and its first tail has 87 mV of drain-source margin at ss_cold, below the 150 mV that the plan gives it.

## Offset split of the comparator

`make offset-split` measures how much each device of the extracted preamp and latch moves the comparator bench's residual offset at P − N, at tt and ff_hot. Each device gets a source in series with the gates of all its fingers (±2 mV, for the offset per millivolt). Its kit threshold is then moved by ± its own sigma, which gives its contribution. We use the kit threshold for the contribution because a pfet's threshold draw acts on its current like only 0.84 to 0.89 of an equal gate shift. The kit's sigma is A/√(W·L) with A = 3.36, 5.46, 5.86 and 10.9 mV·µm for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt, and a fixed-seed Monte Carlo of each finger size alone agrees within 6.5 %. Summed in squares, the contributions give 0.546 mV at tt and 0.721 mV at ff_hot, against 0.518 mV and 0.737 mV over the sign-off's 20 samples. Predicted from each sample's own draws, the split follows the simulated offsets with a correlation of 0.997, so nothing else in the comparator takes a measurable part. The figures are from `make offset-split` on a clean clone of commit 6cd4789, extracted cells.

| devices (both halves) | tt | ff_hot |
|---|---|---|
| preamp input pair, lvt 6/0.5 | 0.338 mV, 38 % | 0.329 mV, 21 % |
| latch input pair, 8/0.5 | 0.277 mV, 26 % | 0.317 mV, 19 % |
| latch regenerative pfets, 2/0.3 | 0.169 mV, 10 % | 0.434 mV, 36 % |
| latch hold nfets, 2/0.3 | 0.169 mV, 10 % | 0.288 mV, 16 % |
| preamp load diodes, lvt 0.42/2 | 0.205 mV, 14 % | 0.176 mV, 6 % |
| load sources and offset ties | 0.089 mV, 3 % | 0.081 mV, 1 % |
| the other 41 devices | below 0.01 mV | 0.037 mV |

| line, not part of sigma | tt | ff_hot |
|---|---|---|
| output wiring: OUTP carries 0.04 fF more than OUTN | 0.73 mV/fF, −0.030 mV | 1.08 mV/fF, −0.045 mV |
| offset ties' coupling of AZ, AZ_B and AZ_BUF into INP against INN | −0.025 mV | −0.030 mV |
| nominal offset, no mismatch | −0.077 mV | −0.108 mV |

A redesign that halves sigma has to change the ten devices in the first five rows. Nothing is gained from the tails, the common-mode feedback, the equalizer, the ties or the buffers. Halving the three latch pairs alone leaves 0.44 mV at tt and 0.49 mV at ff_hot. Halving the preamp pair as well still leaves 0.33 mV and 0.40 mV, because the load diodes then hold about a third of what is left. Their sigma of 11.9 mV comes from their 0.84 µm² of gate.

More gain in front of the latch divides all three latch pairs at once, and the preamp pair's residual falls with 1/(1 + A). The diodes must grow at the same W/L or the load must change, and either has to be held against the 10 ns output time constant. At ff_hot the latch's regenerative pfets are the largest single term (0.037 mV at P − N per mV there against 0.017 at tt), so the regenerative and hold devices need more area whatever the gain in front. The kit draws only thresholds, so the ties' width, length and overlap mismatch is in none of these figures.

