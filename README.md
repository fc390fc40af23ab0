# kedshift-column-sar

kedshift-column-sar is the column-parallel readout of a low-power compressive image sensor on SKY130. Each column converts the correlated double sample of a 3T pixel, x = Vr − Vs over 0 to 0.4 V, into a 3-bit code at 1 MS/s. Before the search starts, the column adds k/9 of the 50 mV coarse step to x, with k = 0 to 8 set by the pixel's place in a fixed 3×3 tile. A tile of nine codes therefore resolves one microshift LSB, LSBm = 50 mV/9 = 5.56 mV. The technique follows the microshift-guided SAR of "A Low-Power Compression-Based CMOS Image Sensor With Microshift-Guided SAR ADC" (IEEE Transactions on Circuits and Systems II, 2018), Section III.

Note that nine 3-bit codes sum to at most 63. A tile resolves LSBm steps from 0 to 350 mV and one coarse bin from 350 mV to 400 mV, where every code is 7.

```
 PD ─ pixel ─ COL ─┬─ column_load                      VREFP VREFN
                   └─ sampler ─ BS ─ Cs ─ P ─┬─ cap_array ─ dac_driver ×11 ◄─ MSB[2:0] THERM[7:0]
                            └── BR ─ Cr ─ N ─┤
                                             └─ preamp ═ latch ─► COMP ─► column_controller (SystemVerilog)
```

## Results

The capacitor array and the comparator's two leaves (preamp and latch) are drawn in Magic, and every bench of the sign-off simulates their extracted netlists (capacitance only) at the four sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, −20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). The pixel, row driver, column load, bias, sampler and DAC drivers are still schematics with estimated wires. The array has 4 × 4 µm units and the comparator a two-stage preamp since commit afed6ae. Every figure below comes from `.ci/run` on a clean clone of afed6ae, which exited 0: cap_array, preamp and latch ended SIGNOFF PASS, and column ended SIGNOFF OPEN with every locked row met and five own rows missed, each listed in `signoff/pending`. The schematic figures of the earlier design are dropped, because its cells changed. The logic rows come from Icarus and the stock OpenROAD flow. signoff words every analog row "met on the schematic", because each bench also holds undrawn cells.

| Row (limit) | Figure | Where | Status |
|---|---|---|---|
| Shift levels within 0.25 LSBm of k/9 of the coarse step (20 mismatch samples) | 0.028 LSBm | ff_hot | met |
| Own row: the same with the MIM card's unit mismatch of 0.70 % (20 samples) | 0.084 LSBm | ff_hot | met |
| Comparator offset after cancellation ≤ 2 mV (20 mismatch samples) | 1.79 mV | ff_hot, sample 3 | met |
| Own row: the same referred to x through each sample's alpha ≤ 1.1 mV | 3.17 mV | ff_hot, sample 3 | missed (listed) |
| Offset-cancellation loop phase margin ≥ 60° | 62.0° | ss_cold | met at the four corners, but below 60° at two crossings, ss with low R and C at −20 C and ff at 1.9 V and −20 C (listed) |
| Own row: gain of the common-mode path around the ties ≤ −20 dB | −36.8 dB | ss_cold | met |
| Own row: preamp output time constant ≤ 10 ns, latch as load | 10.3 ns | ff_hot (8.4 ns to 9.1 ns elsewhere) | missed (listed) |
| 18 conversions at 1 MS/s correct, tt | 18 of 18 | tt | met |
| 18 conversions at 1 MS/s correct, every corner | 18 of 18 | all four corners | met |
| Own row: 18 conversions correct with fixed-seed mismatch, two samples a corner | 16 of 18 | ss_cold, sample 1 (17 in sample 1 at tt and ss_hot) | missed (listed) |
| Own row: 18 conversions correct, brightest fine cell nine times and then the darkest | 18 of 18 | all four corners | met |
| Own row: sampler on-resistance ≤ 80 kΩ over the column range | 13.3 kΩ | ss_cold | met |
| Own row: level-dependent sampling error ≤ 0.8 mV at x | 1.59 mV | ss_hot (0.31 mV to 0.38 mV elsewhere) | missed (listed) |
| Own row: coarse-step gain error ≤ 0.3 mV at x | 0.19 mV | ff_hot | met |
| Own row: DAC settling error at the strobe ≤ 0.3 mV at x | 0.001 mV | ss_cold | met |
| Input-referred noise ≤ 1.5 mV rms (estimate from .noise) | 0.73 mV | ss_hot (0.68 mV at tt) | met |
| Analog power ≤ 30 µW at 1 MS/s, tt | 20.3 µW | tt | met |
| Own stretch row: analog power ≤ 21 µW at tt | 20.3 µW | tt | met |
| 72 thresholds within 0.5 LSBm, worst of 100 draws (model) | 0.218 LSBm | ff_hot | met |
| Model shift levels within 0.1 LSBm of the transistors' | 0.002 LSBm | ff_hot | met |
| Own row: column yield ≥ 99 % at the column rows' margin, 1000 drawn columns (model) | 87.1 % | ss_hot (92.1 % at tt) | missed (listed) |
| Controller bench failures = 0 | 0 | Icarus | met |
| Controller outputs unknown after reset = 0 | 0 | Icarus | met |
| Setup slack ≥ 0 at slow and fast corners, 5 % derate | 4.61 ns | sky130hd, ss 100 C 1.60 V | met |
| Hold slack ≥ 0 at slow and fast corners, 5 % derate | 0.104 ns | sky130hd, ff −40 C 1.95 V | met |
| Detailed-route violations = 0 | 0 | sky130hd | met |
| Stretch: PSNR ≥ 30 dB, full-range sinusoid through the model | 32.8 dB | ff_hot (33.0 dB at tt) | met |
| Stretch: 18 conversions at 2 MS/s correct, tt | 18 of 18 only at the bench's inputs of 91.7 mV and 225 mV | tt | missed (listed) |

Over its 20 samples the comparator's signed offset spreads 0.51 mV (tt), 0.62 mV (ss_cold), 0.53 mV (ss_hot) and 0.54 mV (ff_hot) at P − N, one sigma, which is 0.89 mV, 1.07 mV, 0.91 mV and 0.95 mV at x with alpha near 0.57. On the 3 × 3 µm array with the one-stage preamp it was 0.94 mV to 1.39 mV at x. Its mean is −0.36 mV to −0.75 mV, mostly from the equalizer on the second stage's outputs. The column takes 19.4 µW at ss_cold, 20.3 µW at ss_hot and 22.0 µW at ff_hot, but the power row is stated at tt alone. The 2 MS/s bench gives 18 of 18 at tt with 25.4 µW, but only for its two mid-range inputs. Inputs near either end of the range convert wrongly at 2 MS/s, because the column line has not settled and P and N have not recovered from the kick of SHS and SHR when the 125 ns sampling windows close. The bench reads x on the line, so it counts the line's own settling as input and does not show this.

The controller's setup and hold slack are timed at the slow (ss, 100 C, 1.60 V) and fast (ff, −40 C, 1.95 V) Liberty corners on one SPEF. The stock flow extracts it once with the sky130hd platform's single set of RC rules (`rcx_patterns.rules`, nominal RC), which has no slow or fast RC corner, so the slow corner's wires are not slowed and the fast corner's not sped up. The 4.61 ns of setup slack leaves room for that. The 0.104 ns of hold slack at the fast corner has not been checked against a low-RC extraction. The flow also times the controller at 64 MHz.

The comparator and preamp_loop benches load P and N with a stand-in half array of their own (schematic MIMs of 4 × 4 µm and 20 fF of wiring a side), and not with the drawn array. Their comparator leaves are the extracted ones. The dac, dac_card, column and noise benches use the drawn array.

The mismatch samples of the sign-off draw the combined models' MIM mismatch, 0.12 % a unit, while the kit's MIM card gives 0.70 % at 4 × 4 µm. The own row on the dac_card deck and the column deck's mismatch samples add the difference.

`make column-sweep` last ran on the schematic of commit ca71ffc, before anything was drawn (`doc/column_sweep.md`), and `make crossings` on the schematic of commit 80a0533 (`doc/crossings.md`). Neither has been rerun on the present design: both were started on f8617b3 and stopped unfinished to keep the CI run's cores, so their records still describe the earlier design.

The datasheet (`doc/datasheet.md`) still carries the generated table and the curves of the earlier design, from the run on ab49559, beside a table of the present design's figures from the CI run on afed6ae.

![Column codes against the ideal quantizer](doc/column_codes.png)
![Shift levels](doc/shift_levels.png)
![Comparator offset](doc/offset_histogram.png)
![Noise estimate](doc/noise_estimate.png)
![Effective thresholds of the model](doc/thresholds.png)

## Model and reconstruction

The package `kedshift/` models one column by charge conservation. Every MIM of the array is a unit with its own value, and all else that loads the array's nets (the extracted wiring and guards, the X ties, the preamp's inputs and the wire estimates between cells) is one Maxwell capacitance matrix over those nets. During a conversion P, N, XP and XN keep the charge of the sampling phase, and BS and BR, shorted, keep their summed charge. With the node voltages written as V = E·z + F·x + G·v, where z = (P, N, XP, XN, u), BS = u + x/2 and BR = u − x/2, and v holds the driven nets, charge conservation reads Eᵀ·C·(E·z + F·x + G·v) = 0. Its solution gives P − N = g·x + Σ w·v. A trial keeps its bit when P − N exceeds the comparator's residual offset, so each effective threshold is t(n, k) = (V_os − Σ w·v(n, k))/g, and the nine full-scale levels (n = 8) move the termination unit with the MSB units. Unit mismatch follows the kit's MIM card, σ(C)/C = 2.8 %·µm/√area (0.93 % for a unit). Noise enters in two parts referred to x: the sampled part (follower, sampler and top-plate release) once a conversion, and the comparator's part (preamp and latch) at each decision. With every non-ideality off the model is the ideal quantizer c = min(7, floor((x + k·Δ/9)/Δ)).

The model bench (`model` in `signoff/column.toml`, run as `python3 -m kedshift.bench`) takes its parameters from four simulations at the corner, each through signoff's header and netlist with the drawn blocks extracted. Benches share no results, so it runs the dac, comparator and noise decks again itself.

| simulation | what the model takes from it |
|---|---|
| AC run at 1 MHz of the array with the preamp and the dac bench's wire estimates, each net driven in turn, and a lone MIM of each drawn size | the capacitance matrix, the unit (about 34.5 fF at tt) and the bridge |
| the dac bench's deck | the transistors' shift levels k = 1 to 8 |
| the comparator bench's deck | the residual offset at P − N |
| the noise bench's deck and `tools/noise_estimate.py` | the sampled and the decision noise at x |

It writes the model's parameter file (`params.json`) into its run folder and prints threshold_error_lsbm, the worst threshold error over 100 fixed-seed draws with the common offset removed, shift_agreement_lsbm, the worst difference between the model's shift levels and the transistors' for k = 1 to 8, and psnr_db, the full-range sinusoid through the model with its noise and offset. From the run on ab49559 (model, parameters from the extracted array):

| corner | threshold error, worst / median draw (≤ 0.5 LSBm) | shift levels, model / transistors, worst | agreement (≤ 0.1 LSBm) | PSNR (≥ 30 dB) | alpha | offset at x | noise at x, sampled / decision |
|---|---|---|---|---|---|---|---|
| tt | 0.208 / 0.116 LSBm | 0.020 / 0.020 LSBm | 0.002 LSBm | 33.0 dB | 0.537 | −0.41 mV | 0.52 / 0.44 mV |
| ss_cold | 0.205 / 0.114 LSBm | 0.020 / 0.020 LSBm | 0.001 LSBm | 33.1 dB | 0.549 | −0.11 mV | 0.49 / 0.41 mV |
| ss_hot | 0.205 / 0.114 LSBm | 0.020 / 0.020 LSBm | 0.001 LSBm | 33.0 dB | 0.551 | −0.31 mV | 0.53 / 0.50 mV |
| ff_hot | 0.218 / 0.117 LSBm | 0.020 / 0.020 LSBm | 0.002 LSBm | 32.8 dB | 0.525 | −0.76 mV | 0.62 / 0.52 mV |

The table comes from `.ci/run` on a clean clone of afed6ae, with the 4 × 4 µm array (a lone unit is 34.4 fF at tt). On the earlier 3 × 3 µm array, without mismatch the 72 thresholds lay within 0.07 LSBm of ideal, so the row was taken almost entirely by unit mismatch, mostly as the gain error of the MSB groups against Cs at the full-scale levels, and the ideal array with the same draws gave 0.37 LSBm. Those two figures have not been taken again for the 4 × 4 µm array. The extracted units carry about 0.93 fF each from their via2 tab and metal 2 to their own top plate, so the ratios hold. The termination unit's share cannot be told apart from the plate's coupling to its reference net, and the model gives it the mean of its side's MSB units. X carries 18.2 fF beside its MIMs, of which 1.50 fF goes to its own plate, 0.17 fF (XP) or none (XN) to the other side's plates and none to the other X.

`python3 -m kedshift.image` converts a scene through the model, reconstructs it and prints `psnr_db = N`:

| option | meaning |
|---|---|
| `--scene FILE.npy` | a 2-D NumPy array of x in volts, 0 to 0.4 V, at least 3 × 3 |
| `--synthetic NAME` | a built-in scene: horizontal_gradient, diagonal_gradient, gaussian_blob, slow_sinusoid, full_range_sinusoid, flat_patches (48 × 48) |
| `--params FILE` | a model parameter file, such as `build/signoff/column/spec/model/tt/params.json` after `make signoff`; without it the ideal quantizer converts |
| `--seed N` | seed of the model's noise (1) |
| `--row-phase R`, `--col-phase C` | the phase that the reconstruction assumes for the first row and column (0); the frame is always converted from phase 0, 0, so other values show a wrong phase |
| `--check-phase` | fail when another phase explains a smooth scene's codes clearly better |
| `--out DIR` | write `scene.png` and `reconstructed.png` |

For example, `python3 -m kedshift.image --synthetic full_range_sinusoid --params build/signoff/column/spec/model/tt/params.json --out build/image` prints `psnr_db = 33.02`. Exactly one of `--scene` and `--synthetic` is required, and a missing, garbled or out-of-range input fails with a one-line error.

The reconstruction takes each pixel's k from the sequencer's row and column phase, as the controller does. Each pixel takes the sum of the nine codes of its 3×3 window (at the edges the nearest window that lies inside the image) and x̂ = (Σc + 1/2)·LSBm, by Hermite's identity. A sum of 63 only says that x lies between 350 mV and 400 mV, so it is placed at 375 mV. Each estimate is then moved into its own pixel's code interval [cΔ − kΔ/9, (c + 1)Δ − kΔ/9), where the interval of c = 7 ends at full scale for every k. The phase check counts, in every window, pairs whose higher k holds the lower code by more than the local gradient explains. It catches phases one row or one column off on every built-in scene, but on a steep scene such as the full-range sinusoid it cannot tell phases (1, 2) and (2, 1) from the right one, because they order the shifts almost alike (and cost under 1 dB there).

| scene | ideal quantizer | model at tt | model at ff_hot |
|---|---|---|---|
| horizontal_gradient (0 to 345 mV) | 42.96 dB | 42.83 dB | 42.78 dB |
| diagonal_gradient | 42.05 dB | 42.08 dB | 42.05 dB |
| gaussian_blob | 40.76 dB | 40.57 dB | 40.49 dB |
| slow_sinusoid | 42.93 dB | 42.80 dB | 42.75 dB |
| full_range_sinusoid (0 to 400 mV) | 32.94 dB | 33.02 dB | 32.99 dB |
| flat_patches (their edges cost most) | 34.48 dB | 34.70 dB | 34.70 dB |

## Layout

Three leaves are drawn, each by one Magic script in `layout/` that places the kit's devices (or paints them) and draws their wires. `make layout` writes them to `build/layout/`, and `make layout-png` redraws the pictures below. Each leaf has a configuration of kind analog in `signoff/` that runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and its own short rows at the four corners, and in `signoff/column.toml` each has its layout key. The benches dropped the estimated 4 fF on each X node, which the array now holds, and keep the estimates of the wires between cells (20 fF on P and N, 15 fF on BS and BR, 3 fF on each driver net).

| block | size | DRC, LVS | own rows (worst of four corners, extracted) |
|---|---|---|---|
| cap_array | 83.1 × 72.6 µm | 0 errors, match | level 8 with ideal drivers 0.019 LSBm at ff_hot (≤ 0.1), c(BS, BR) 0.276 fF at tt (≤ 0.3) |
| preamp | 39.7 × 53.6 µm | 0 errors, match | gain and output time constant with the schematic latch as load (`signoff/preamp.toml`) |
| latch | 35.0 × 27.8 µm | 0 errors, match | decision for ±1 mV within 5 ns, both signs right at every corner (`signoff/latch.toml`) |

The array holds its 66 MIMs of 4 × 4 µm on a 5.8 × 5.5 µm grid of 9 × 10 sites inside a ring of dummies, whose plates are shorted to VREFN. The grid, tracks, guards and buses follow one unit variable in `layout/cap_array.tcl`, so a new unit size is one edit there and one in the schematic. The P and N groups of Cs, Cr and the four-unit and two-unit MSB groups have their centroids at the centre. The one-unit MSB group and the termination are single units in the middle column, so they cannot: on the P side they sit 2.5 rows above and below the centre, on the N side 1.5 rows. Cs and Cr sit in different columns and rows, so no Cs unit faces a Cr unit. The two centre rows hold the shift block, the P-side units and bridge in its left half and the N-side ones in its right half, fenced by metal 4 guards on VREFN. Top plates are on metal 4 and the P and N straps and combs on metal 5. Every bottom plate escapes on metal 2 through a via2 tab, the tracks starting 0.5 µm into their column, and BS alone leaves upwards to its own bus so that no BR track crosses it. The X ties and the AZ buffer sit beside the shift block. The bridge is w = 4.06 µm, set from the level-8 error of the array bench on the extracted array at tt (−0.005 LSBm). `tools/array_couplings.py` reads the extracted netlist and gives, in the run on f8617b3:

| node | to ground | to its own plate | to the other side's plates | to the other X | to the guard |
|---|---|---|---|---|---|
| XP | 3.24 fF | 2.20 fF | 0.18 fF | 0 | 5.30 fF |
| XN | 3.73 fF | 2.26 fF | 0 | 0 | 4.58 fF |

The coupling to its own plate lies beside the bridge and is taken up by its size. The MSB 2 group's nets couple to the other side's plate (DP2 to N and DN2 to P, about 0.24 fF and 0.15 fF on the 3 × 3 µm array), which leaves that group about 0.1 % light and shows as a step of about 0.2 mV at x at code 4 in the coarse deck. The drivers move only while BS and BR are shorted, so the charge that BS takes from driver tracks under Cs lands on both plates alike.

The preamp's first-stage input pair is an ABBA quad of 1.5 µm fingers that share their drains, with dummies at both ends, and the second-stage pair a quad of single 1 µm fingers with dummies. Loads, sources, neutralizing devices and offset ties sit in mirrored pairs about the cell's axis, and the output equalizer is two halves at the ends of the second stage's rows. Track lengths are trimmed so that the twin nets of each stage carry the same wiring. The latch's input pair is a cross-coupled 2 × 2 quad with dummies and a substrate tap between its rows, and every other device sits in a mirrored pair, the output buffer's dummy copy included.

![Capacitor array](doc/layout_cap_array.png)
![Preamplifier](doc/layout_preamp.png)
![Latch](doc/layout_latch.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs every bench at each corner, and with fixed-seed mismatch where a row asks for samples, and holds each figure to the locked limits in `signoff/column.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. `signoff/column.toml` holds the specification's rows and the project's own, and ends SIGNOFF OPEN while own rows stay listed in `signoff/pending`: every locked row is met. It plants two faults: a duplicated shift in the controller's order (caught by the logic bench) and a bridge whose width is typed 4.6 µm instead of 4.06 µm in the schematic and the drawing (caught by the model's thresholds at all four corners, 0.66 LSBm at ff_hot). The three drawn leaves have configurations of their own (`signoff/cap_array.toml`, `signoff/preamp.toml`, `signoff/latch.toml`), which end SIGNOFF PASS. The array's plants two more faults, a bridge drawn as a plain unit (caught by its level-8 row at two of the four corners, 0.119 LSBm at ff_hot) and a shift unit wired to the neighbouring MSB 2 track (caught by LVS). What is still open is written down in `signoff/pending`, the one place for it, and CI prints it.

## Getting started

On a fresh machine of this kind (Debian with ngspice, Verilator, Icarus, Yosys, OpenROAD, signoff and the SKY130 PDK under `$PDK_ROOT`), these commands do everything, including the package installs:

| command | what it does |
|---|---|
| `make column` | the main job: builds the controller library, runs the whole column at tt and prints the 18 codes against the ideal ones |
| `make test` | builds everything from source, the three layouts included, and runs the tests (pytest, the logic bench and the co-simulation smoke test) |
| `make layout` | draws cap_array, preamp and latch in Magic under `build/layout/` |
| `make layout-png` | redraws the layout pictures in `doc/` |
| `make crossings` | runs the short bench of every block at the crossing corners of `sweeps/crossings.toml`, outside CI, and writes `doc/crossings.md` (about 12 minutes on 3 cores) |
| `make column-sweep` | runs the column bench for six pairs of inputs at tt and ss_cold, outside CI, and writes `doc/column_sweep.md` (about 45 minutes on 3 cores) |
| `make column-tail` | runs the column bench with ten mismatch samples at ff_hot and at ss_cold, outside CI, and writes `doc/column_tail.md` (about 26 minutes on 3 cores) |
| `make offset-split` | measures each comparator device's share of the residual offset at tt and ff_hot beside 20 mismatch samples a corner, outside CI, and writes `build/offset_split/report.md` (about 105 minutes on 2 cores; the summary is in the design notes) |
| `make plots LABEL="..."` | redraws the datasheet curves in `doc/` from the logs of the last `make signoff` (or `PLOT_RUN=folder`, and `PLOT_NETLIST=schematic` for a schematic run), labelled with the run that made them |
| `python3 -m kedshift.image --synthetic NAME` | converts a built-in scene through the ideal quantizer, or through the model with `--params FILE`, reconstructs it and prints its PSNR (options in Model and reconstruction) |
| `python3 tools/datasheet_table.py --schematic DIR --extracted DIR --schematic-run TEXT --extracted-run TEXT` | prints the datasheet's table from the `values.csv` of a schematic and an extracted run (each folder may be repeated for a run in parts) |

`make signoff` runs the whole sign-off, and `.ci/run` runs `make test` followed by `signoff run` on every configuration in `signoff/`. On a clean clone of commit dfc67f2, with an empty HOME and nothing beside the clone, `.ci/run` took 1340 s on 8 cores (144 core-minutes). The column's sign-off took 1212 s of it and its two planted faults 35 s. One column run takes about 2.8 minutes at tt on an idle machine and 2.2 to 3.9 minutes while eight simulations share the machine in CI, where CI runs it 16 times. The yield bench takes about 6 minutes a corner there. Before the column bench's cost was cut, and with the yield still in the model bench, so that its planted fault reran the comparator samples at every corner, a clean CI run on 90c876f took 1988 s. On a clean clone of afed6ae, the present design, `.ci/run` took 2436 s, but `make column-tail`, `make column-sweep` and `make crossings` ran on the same 8 cores at lower priority for most of that time, so the figure is not the cost of CI alone. On an otherwise idle machine `.ci/run` on a clean clone of a8d371e had not finished after 31 minutes, so CI on this design is above the 30-minute aim, which is listed in `signoff/pending`. The column's sign-off took 2256 s of it. The corner for `make column` can be changed with `CORNER=ss_cold`.

`make column-sweep` runs the column bench for six pairs of inputs at tt and ss_cold, nominal and with two mismatch samples each, three simulations at a time. It is not part of CI. Its table goes to `build/column_sweep/table.csv` and its page to `doc/column_sweep.md`, and it fails when a run leaves no result.

## Design

### Signal chain

The pixel is a 3T cell. A pfet_01v8 resets the photodiode to VDD, an nfet_01v8_lvt source follower drives the column line, and a pfet_01v8 select sits on the follower's drain. The column load is a 2.2 µA nfet mirror of the 0.25 µA bench reference, whose diode is a stack of two L = 4 halves so that every sink stays in its model bin. The sampler puts Vs on the bottom plate of Cs (BS) and Vr on the bottom plate of Cr (BR) through lvt transmission gates three times the minimum width, each with half-width dummies on the opposite phase, and a third gate shorts BS to BR for the conversion. Each side of the capacitor DAC holds Cs (16 units of 4 × 4 µm), MSB groups of 4, 2 and 1 units, a termination unit and a bridge to a floating node with eight shift units. The bridge is one MIM of about Cu + C_X/8 (w = 4.06 µm against a 4 µm unit of about 34.5 fF), so each shift unit weighs one ninth of an MSB unit. Its width comes from the extracted array. Δ = 2·Cu·(VREFP − VREFN)/C_S = 50 mV with VREFP − VREFN = 0.4 V.

The comparator is a two-stage static preamplifier with input offset storage around both stages, in front of a double-tail latch, each leaf with its own input buffers (AZ and PEQ in the preamp, the strobe in the latch). While AZ is high each plate is tied to the second stage's opposite output, so the preamp's offset is stored on the array, and the array is the loop's compensation. The first stage (lvt 6/1.5 input pair, lvt diodes of W/L = 0.84 beside VBP sources) gives a gain near 3.7, and the second (lvt 2/0.5 pair, regular-pfet diodes with cross-coupled copies at 0.55 of their width, in weak inversion) near 5.5, for 18 to 20 in all. The latch's mismatch is therefore divided by about 19 where one stage of 12.4 divided it before. The second stage's loads also set the common mode of the plates while AZ is on (0.62 V at ss_cold to 1.06 V at ff_hot), so no common-mode loop is closed. Neutralizing devices cancel the second pair's gate-drain capacitance on the first stage's outputs, and a switch (PEQ) shorts the first stage's outputs while the DAC moves. The latch's input pair is lvt because the plates now sit as low as 0.62 V. Eleven dac_drivers switch the bottom plates between VREFN = 0.7 V and VREFP = 1.1 V with lvt inverters, and every switch gate is buffered on VDD.

### Ports of the column

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.7 V to 1.9 V |
| VREFP, VREFN | reference | 1.1 V and 0.7 V |
| IBIAS | input | 0.25 µA reference current |
| COL | inout | column line, 0.6 pF in every bench (the figures hold with that load, and a 1.5 pF line gives wrong codes at ss_hot) |
| SHS, SHR, CDS, AZ, PEQ, COMPCLK | input | controller phases, logic level |
| MSB2..MSB0, THERM7..THERM0 | input | SAR bits and shift thermometer, logic level |
| COMP | output | 1 when P > N at the strobe |

### Timing

The bench clock is 32 MHz and a conversion takes 32 cycles.

| cycles | action |
|---|---|
| 0 to 7 | SEL_B low, SHS on, AZ on; Vs settles on Cs |
| 8 | SHS off, P still held |
| 9 to 11 | pixel reset (RST_B low) |
| 12 to 19 | SHR on; Vr settles on Cr |
| 20 | SHR off, N still held |
| 21 | AZ off, both top plates released together |
| 22 | SEL_B high, CDS on, k shift units flip, bit 2 set, preamp outputs shorted |
| 23 | preamp outputs released |
| 24 | strobe, COMP captured on the falling edge |
| 25 to 27 | bit 1 |
| 28 to 30 | bit 0 |
| 31 | code, shift and VALID registered, CDS off, DAC to rest, AZ on |

### Controller

`rtl/column_controller.sv` holds the cycle counter, the SAR register and the microshift sequencer. The shift k comes from the row count modulo 3 and col_phase (a strap of the array):

| row mod 3 | col_phase 0 | col_phase 1 | col_phase 2 |
|---|---|---|---|
| 0 | 0 | 7 | 3 |
| 1 | 6 | 5 | 2 |
| 2 | 4 | 1 | 8 |

While rst_n is low the controller holds RST_B low and every switch open. The first conversion after reset is discarded: VALID stays low through it and it does not advance the row count, so the first valid conversion is row 0. code, shift and VALID are registered together at cycle 31, and shift[3:0] holds the k of the code shown while VALID is high. col_phase = 3 is not a legal strap and gives k = 0.

### Budgets

Power at 1 MS/s, tt, 1.8 V, with the drawn blocks extracted, from `signoff run signoff/column.toml` on a clean clone of f8617b3. The total is measured by the column bench. The split is from the static currents of each block at its own operating point, and the rest is switching.

| part | current or energy | power |
|---|---|---|
| preamp: first stage 2.2 µA, second stage 3.5 µA, no common-mode feedback | 5.9 µA | 10.7 µW |
| column load (follower bias) | 2.2 µA | 4.0 µW |
| bias reference (0.25 µA) and VBP branch (0.13 µA) | 0.38 µA | 0.7 µW |
| references, taken as drawn from VDD by their buffers | 0.39 µA each | 1.4 µW |
| latch, drivers, switch buffers, DAC charge, with the drawn wiring | about 3.5 pJ a conversion | 3.5 µW |
| total measured by the column bench (specification 30 µW, own margin row 21 µW) | 20.3 pJ a conversion | 20.3 µW |

The 4 × 4 µm array draws 0.39 µA from each reference where the 3 × 3 µm array drew 0.27 µA. The bias reference gave the room for it and for the second preamp stage: it took 1 µA and its VBP branch 0.24 µA before, with the same gate voltages. The power split was written from gm/C before the comparator's topology was chosen (see the design notes, section Unit size and comparator for the column yield). The column takes 19.4 µW at ss_cold, 20.3 µW at ss_hot and 22.0 µW at ff_hot, but the power row is stated at tt alone.

Input-referred noise at x is estimated from .noise (ngspice has no periodic noise analysis) with the drawn blocks extracted. The total is the root sum of squares of four parts: the follower, load and sampler, whose spectrum is weighted by the correlated double sampling of two samples 12 cycles apart, the top-plate release on P and N, the preamp at the decision and the latch (integration over 1 ns assumed). The comparator parts are referred to x through alpha. In `.ci/run` on a clean clone of afed6ae the total was 0.68 mV at tt and 0.73 mV at ss_hot, against the specification's 1.5 mV. The parts of that run were not kept.

### Column yield

The column rows judge codes with inputs 0.5 LSBm (2.78 mV) from a threshold and remove no offset, so a column converts every such input right only while each of its 63 decided thresholds lies within 2.78 mV of ideal at x. A sensor holds hundreds of columns, so the figure that counts is the share of columns that do, the column yield. The model's yield bench (`model_yield` in `signoff/column.toml`, run as `python3 -m kedshift.bench --yield`) draws 1000 columns at each corner. Each draw takes every unit of the array from the kit's MIM card (2.8 %·µm/√area at the drawn 3 × 3 µm, 0.93 % a unit) and a comparator offset from a normal distribution with the sigma of ten mismatch samples of the comparator deck, which the yield bench runs itself with the first ten seeds of the comparator_offset row. It then adds the nominal offset and the measured systematic terms, and counts the columns whose 63 thresholds all stay within the margin. The charge model supplies only the units' mismatch here, because the transistor benches behind the systematic terms already hold the array's nominal errors.

Each term is measured apart, at each corner, on the extracted array, preamp and latch, from `.ci/run` on a clean clone of commit afed6ae:

| term (at x) | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comparator sigma, ten samples (model's alpha) | model_yield (comparator deck) | 1.10 mV | 1.30 mV | 1.12 mV | 1.17 mV |
| comparator nominal offset | model_yield (comparator deck) | −0.41 mV | −0.11 mV | −0.31 mV | −0.76 mV |
| level-dependent sampling error, worst of 0 to 400 mV | sampling | 0.32 mV | 0.31 mV | 1.59 mV | 0.38 mV |
| coarse-step gain, worst of codes 1 to 7 | coarse | 0.16 mV | 0.13 mV | 0.13 mV | 0.19 mV |
| DAC settling at the strobe, worst of codes 1 to 7 | coarse | 0.000 mV | 0.001 mV | 0.000 mV | 0.000 mV |
| systematic error of a decided threshold (the three above with the shift levels), worst | model_yield | 0.18 mV | 0.26 mV | 1.32 mV | 0.27 mV |
| column yield (own row, at least 99 %) | model_yield | 92.1 % | 87.8 % | 87.1 % | 88.8 % |
| column yield with the sigma at the upper end of its interval | model_yield | 74.0 % | 67.1 % | 69.0 % | 70.6 % |

The 4 × 4 µm units set a sigma near 0.79 mV at the 350 mV thresholds (1.04 mV with 3 × 3 µm). The comparator's spread now takes most of the margin: its ten samples read 0.59 mV to 0.71 mV at P − N, against 0.51 mV to 0.62 mV over the 20 samples of the comparator_offset row, and the model refers them to x through its own alpha (0.52 to 0.55), below the comparator bench's 0.57. The systematic terms are within 0.3 mV at every corner but ss_hot, where the sampling error takes 1.3 mV. The yield on the 3 × 3 µm array with the one-stage preamp was 90.7 %, 85.6 %, 87.4 % and 71.0 %. The row is listed in `signoff/pending`, and the design notes (section Unit size and comparator for the column yield) record the three attempts and the trade that limits it.

The sampling deck samples x from 0 to 400 mV through the real pixel and sampler with the DAC at rest, and reads the x that Cs and Cr hold, (P − BS) − (N − BR), just before AZ opens, against x read on the line. The coarse deck steps the DAC through each trial code n = 1 to 7 as the search reaches it, with x at the code's own level, so that each step is read near balance. Read far from balance, both decks carried the preamp's input capacitance, which no decision sees. By construction their difference at n·Δ is the threshold error there. The yield bench runs both decks again, because benches share no results, and takes about 6 minutes a corner in CI.

`make column-tail` runs the column bench with ten mismatch samples at ff_hot and at ss_cold, each with the rest of the MIM card's unit mismatch added beside every group of units. On commit f8617b3, whose column is the present one, 20 of its 22 runs gave 18 of 18 (`doc/column_tail.md`). ss_cold sample 1 returned 16, the same sample that misses in the sign-off's own mismatch runs. ff_hot sample 7 left no result, because its simulation was stopped by hand while CI ran, so the target ended with an error and that sample is untested. On the earlier design two of the ten ff_hot samples returned 17. Each run tests 18 of the 63 thresholds, so this agrees with the model's yield of 87 % to 92 % but does not measure it.

## Benches

| bench | deck | what it measures |
|---|---|---|
| dac | `benches/dac.sp` | DAC levels as differential top-plate steps with the preamp's outputs equalized, shift error against k/9 of the coarse step, driver settling, hold drift |
| dac_card | `benches/dac_card.sp` | the dac bench with the rest of the MIM card's unit mismatch added beside each group of units, in mismatch samples only |
| comparator | `benches/comparator.sp` | offset after cancellation at P − N and at x through the sample's own alpha, one transient on the column's own sequence with steps on BS and BR, and the frozen release error |
| preamp_loop | `benches/preamp_loop.sp` | Tian-probe loop gain of the cancellation loop with the array as load and the peak gain of the common-mode path around the ties, output common mode, lower tail Vds |
| column | `benches/column.sp` | pixel, column and co-simulated controller: a discarded dark conversion then 18 at 1 MS/s, codes, input placement, margins, power, and P − N, the preamp outputs and the COMP edge at every strobe (`tools/strobe_trace.py`) |
| column_2msps | `benches/column_2msps.sp` | the same at 64 MHz |
| sampler_ron | `benches/sampler_ron.sp` | DC sweep of the Vs gate's on-resistance over the column range |
| noise | `benches/noise.sp` | .noise of follower and sampler, preamp loop, preamp and latch, combined into an input-referred estimate, with a kT/C check on an RC |
| array | `benches/array.sp` | the drawn array alone with ideal drivers: level 8 against 8/9 of the coarse step, and c(BS, BR) from an AC current (configuration `signoff/cap_array.toml`) |
| preamp_gain | `benches/preamp_gain.sp` | the drawn preamp alone, open loop with the schematic latch as load: gain and output time constant (`signoff/preamp.toml`) |
| latch_decision | `benches/latch_decision.sp` | the drawn latch alone at 1.0 V common mode: decision time and sign for +1 mV and −1 mV (`signoff/latch.toml`) |
| model | `python3 -m kedshift.bench` | the model's parameters from an AC run of the array and from the dac, comparator and noise decks at the corner, then its 72 thresholds over 100 draws, its shift levels against the transistors' and the PSNR of the full-range sinusoid |
| model_yield | `python3 -m kedshift.bench --yield` | the model again with the comparator's spread from ten mismatch samples and the systematic terms from the sampling and coarse decks, then the column yield over 1000 drawn columns |
| sampling | `benches/sampling.sp` | level-dependent sampling error at x, 0 to 400 mV through the real pixel and sampler with the DAC at rest, read as the x that Cs and Cr hold before AZ opens, and the lag of BS and BR behind the line |
| coarse | `benches/coarse.sp` | coarse-step gain and DAC settling at x for each trial code 1 to 7, reached as the search reaches it with x at the code's own level, so that each step is read near balance |
| logic | `make logic-bench` | self-checking controller bench and reset test in Icarus |
| flow | `flow/run.sh` | the controller through the stock OpenROAD flow on sky130hd |

The column bench places its two inputs A and B at fine-cell centres and alternates them, so that a bright input follows a dark one. The deck parameters xa and xb give the centres in LSBm (16.5 and 40.5 by default, that is 91.7 mV and 225 mV), and any pair from 0.5 to 62.5 can be run, for example with `signoff sim signoff/column.toml column --at xa=0.5 --at xb=62.5`. col_phase runs 0, 0, 0, 1, 1, 1, 2, 2, 2 twice, so each input meets all nine shifts.

The bench photodiode is a kit junction with a photocurrent that flows from mid cycle 23 to mid cycle 30 and holds PD at a level set through a replica pixel, the target below the column level of a second replica held in reset. The current may also flow back into PD, because the column line falls through the whole window and pulls PD down through the follower. A current that could only discharge PD would stop early and leave small inputs on a floor of a few millivolts.

The replica misses the reset feedthrough and the bootstrapping of the floating PD, and x also depends a little on the conversions before it. A preamble of five conversions before the controller reset therefore places the inputs. The bench reads x of four of them from COL and takes one Newton step on the target of each input. The step divides by the slope of x against the target, which the bench measures between A and B unless they lie within a coarse step of each other. The first two preamble conversions follow a long reset and a dark conversion, as the first two judged ones do, so the differences against later conversions at the same targets correct the first judged A and B alone. The deck prints the wanted inputs (input_a_mv, input_b_mv), the measured slope and the preamble's misses.

`tools/column_check.py` reads x from COL at the two bottom-plate releases and judges each code against the ideal code of that x, with k taken from the shift order and compared with shift[3:0]. It also compares each x with its wanted centre, A for the first judged conversion and then B and A in turn. An input more than 0.1 LSBm from its centre is marked MISPLACED, is not counted among the correct codes and is counted in misplaced_inputs, and the worst distance is printed as placement_error_lsbm. In the sign-off run the inputs landed within 0.031 LSBm of their centres at every corner and in every mismatch sample, and `doc/column_sweep.md` shows at most 0.030 LSBm for six pairs across the range.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: pixel, row_driver, column_load, bias, sampler, cap_array, dac_driver, preamp, latch, comparator, column |
| `rtl/` | controller and its d_cosim wrapper |
| `layout/` | Magic scripts that draw cap_array, preamp and latch, and their shared helpers |
| `benches/` | ngspice decks |
| `kedshift/` | the Python model of the column, its bench, the ideal quantizer and shift order, the synthetic scenes and the 3×3 reconstruction |
| `tools/` | bench post-processing, the array's coupling report, the datasheet plots and table, and the layout pictures |
| `tests/` | pytest tests, the logic testbenches (the shift-order dump included), the co-simulation smoke deck and planted faults |
| `flow/` | OpenROAD flow configuration of the controller |
| `signoff/` | sign-off configurations (the column's and one for each drawn leaf), the locked limits and the pending list |
| `sweeps/` | configurations that CI does not sign off, such as the crossing corners |
| `doc/` | datasheet and its plots, design review, design notes |
