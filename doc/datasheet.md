# kedshift-column-sar datasheet

kedshift-column-sar is one column of the readout of a low-power compressive image sensor on SKY130. It takes the correlated double sample of a 3T pixel, x = Vr − Vs from 0 to 0.4 V, and converts it into a 3-bit code at 1 MS/s. Before the search, k/9 of the 50 mV coarse step is added to x, where k = 0 to 8 comes from the pixel's place in a fixed 3×3 tile. Every 3×3 window of the image then holds all nine shifts, and the sum of its nine codes is the fine level of a flat patch in steps of LSBm = 50 mV/9 = 5.56 mV. A Python reconstruction turns the codes into an image.

| figure | value |
|---|---|
| conversion rate | 1 MS/s, 32 cycles of a 32 MHz clock |
| input range | x = 0 to 0.4 V, with LSBm steps from 0 to 350 mV and one coarse bin from 350 mV to 400 mV |
| coarse step and fine step | Δ = 50 mV, LSBm = 5.56 mV |
| analog supply, references, bias | 1.7 V to 1.9 V, VREFP = 1.1 V, VREFN = 0.7 V, IBIAS = 1 µA |
| temperature | −20 C to 85 C |
| analog power at 1 MS/s, tt | 20.4 µW (extracted) |
| input-referred noise | 0.51 mV at tt, 0.54 mV at ss_hot (estimate from .noise) |
| capacitor array | 66 MIM units of 3 × 3 µm (19.85 fF at tt) in a 72.1 × 60.6 µm cell |

Note that nine 3-bit codes sum to at most 63. A tile therefore resolves LSBm steps only from 0 to 350 mV, and above 350 mV every code is 7 whatever its shift, so the range from 350 mV to 400 mV is one coarse bin. The reconstruction places it at 375 mV.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | analog supply |
| VREFP, VREFN | reference | DAC references, 1.1 V and 0.7 V |
| IBIAS | input | 1 µA reference current into the column's bias |
| COL | inout | column line of the pixel array |
| SHS, SHR | input | sample Vs on BS and Vr on BR, logic level |
| CDS | input | short BS to BR for the conversion |
| AZ | input | offset storage, top plates held |
| PEQ | input | preamp outputs shorted while the DAC moves |
| COMPCLK | input | latch strobe, COMP valid at its falling edge |
| MSB2..MSB0 | input | SAR bits |
| THERM7..THERM0 | input | shift thermometer, k units set |
| COMP | output | 1 when P > N at the strobe |

The controller `column_controller` (SystemVerilog, sky130_fd_sc_hd) drives these from `clk`, `rst_n` and the 2-bit strap `col_phase`, and returns `code[2:0]`, `shift[3:0]` and `valid`, registered together at cycle 31.

## Timing

| cycles of 31.25 ns | action |
|---|---|
| 0 to 7 | pixel selected, SHS and AZ on, Vs settles on Cs |
| 8 | SHS off, P still held |
| 9 to 11 | pixel reset |
| 12 to 19 | SHR on, Vr settles on Cr |
| 20 | SHR off, N still held |
| 21 | AZ off, both top plates released together |
| 22 | CDS on, k shift units flip, bit 2 set, preamp outputs shorted |
| 23, 24 | outputs released, strobe |
| 25 to 27, 28 to 30 | bit 1, bit 0 |
| 31 | code, shift and valid registered, DAC to rest, AZ on |

The shift of each pixel follows the row count modulo 3 and the column's strap:

| row mod 3 | col_phase 0 | col_phase 1 | col_phase 2 |
|---|---|---|---|
| 0 | 0 | 7 | 3 |
| 1 | 6 | 5 | 2 |
| 2 | 4 | 1 | 8 |

## Characteristics

Every row of the specification and the project's own rows are below, with the least, typical and greatest value over the four corners: tt (1.8 V, 27 C), ss_cold (1.7 V, −20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). Typical is the value at tt, or the median of the tt samples for rows with mismatch samples. Mismatch samples use fixed seeds. The extracted column has the array, the preamp and the latch extracted from their layouts (capacitance only) and the other blocks as schematics with estimated wires. The schematic column has every block as a schematic, with the wire estimates that the benches keep between cells, so its shift-level rows are not design figures: the bridge is sized for the extracted X node, which the schematic no longer estimates.

TABLE

The noise row is an estimate from .noise, because ngspice has no periodic noise analysis: the follower and sampler spectrum is weighted by the double sampling, and the comparator's parts are referred to x through alpha. The model rows come from the Python model, whose parameters come from simulations of the extracted array at each corner. The power row is stated at tt alone. The 2 MS/s stretch row is missed (17 of 18 at tt with the drawn comparator).

## Model

The model's figures at each corner, from the extracted array, are in the README's section Model and reconstruction. Its 72 thresholds, without mismatch, lie within 0.07 LSBm of ideal, and the worst of 100 draws of the kit's MIM mismatch is 0.45 LSBm (ff_hot). Its shift levels agree with the transistors' within 0.014 LSBm at every corner.

## Curves

PLOTS

## Layout

| block | size | DRC, LVS |
|---|---|---|
| cap_array | 72.1 × 60.6 µm | 0 errors, match |
| preamp | 39.7 × 52.8 µm | 0 errors, match |
| latch | 35.0 × 27.8 µm | 0 errors, match |

![Capacitor array](layout_cap_array.png)
![Preamplifier](layout_preamp.png)
![Latch](layout_latch.png)
