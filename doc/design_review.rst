Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete cases through it by hand.
A second review of the plan added three cases (S1 to S3), a review of the revised plan (power target, layout, reconstruction) added five more (R1 to R5), and a review of the plan beyond the specification added B1 to B5, of which B1 to B4 are covered so far.
The table keeps each finding with its failing case, its severity, the fix and the run that now covers it.
The array, the preamp and the latch are drawn, and figures come from ``signoff run signoff/column.toml`` on a clean clone of ab49559, with those three leaves extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - DAC drivers between 0.8 V and 1.0 V: the pull-up pfet_01v8 has 1.0 V of gate drive against about 1.3 V of body-biased threshold at ss_cold, so the shifted units never reach VREFP within a cycle.
     - blocker
     - lvt inverters between VREFN = 0.7 V and VREFP = 1.1 V, pfet well on VREFP, gates swinging 0 to VDD. C_S = 16 units keeps Δ = 50 mV.
     - ``dac`` bench prints ``settle_ns`` at every corner and shift_levels runs 20 samples at every corner, ss_cold included.
   * - 2
     - Column line near 0.9 V at ss_cold: an nfet select on the source and a pfet_01v8 sampling gate barely conduct, and a select driven from the 1.6 V logic supply caps COL near 0.77 V.
     - serious
     - pfet select on the follower's drain, lvt transmission gates, every switch gate buffered on VDD (row_driver, sampler, comparator and cap_array buffers).
     - Own row sampler_on_resistance: the ``sampler_ron`` deck sweeps the Vs gate over 0.45 V to 1.35 V at every corner, at most 49.7 kΩ (ss_cold) against 80 kΩ; column_corners at ss_cold.
   * - 3
     - Preamp with pfet_01v8 diode loads sits near 0.5 V at ss_cold and leaves 0 to 50 mV across the tail.
     - serious
     - pfet_01v8_lvt loads, lvt input pair, tail margin of at least 150 mV.
     - ``preamp_loop`` prints ``output_cm_v`` and ``tail_vds_mv`` at every corner (196 mV at ss_cold). The common mode follows VDD minus an lvt diode (0.77 V to 1.25 V), not 0.85 V everywhere.
   * - 4
     - A split load with gain 25 leaves the diode 4 % of the branch; load mismatch starves it and the latch offset is no longer divided.
     - serious
     - Diode a quarter of the branch (gain about 13, 12.4 since the diodes were shortened for the drawn outputs), latch input pair of 4 µm².
     - comparator_offset, 20 samples at every corner (at most 1.52 mV, ff_hot).
   * - 5
     - Latch fired one cycle after each DAC update while a clipped preamp output recovers in about 170 ns. At x = 225 mV, k = 5 the last decision reads the stale sign.
     - blocker
     - PEQ shorts the preamp outputs while the DAC moves and releases them a cycle before the strobe; COMP is captured on the falling edge.
     - column_typical and column_corners convert x = 225 mV with all nine shifts, k = 5 included, after a dark input.
   * - 6
     - P released at cycle 8 and N at cycle 21: N follows floating P and stores the Vs sampling charge, and the offset depends on the previous pixel.
     - serious
     - Each bottom plate is released while its top plate is held, and both tops are released together at cycle 21.
     - ``comparator`` bench steps BS and BR on the column's own sequence and prints ``release_error_mv``; the column bench converts a bright input right after a dark one.
   * - 7
     - The column bench reached only three of the nine shifts, because col_phase is a strap and only the row count moved.
     - serious
     - The bench drives col_phase 0, 0, 0, 1, 1, 1, 2, 2, 2 twice.
     - ``column`` bench prints ``shifts_converted`` and ``shifts_twice`` (9 and 9), and the checker compares the shift shown with the shift order.
   * - 8
     - The offset budget was at P − N while the column rows are judged at x; with alpha about 0.45 a passing 1.3 mV offset is 2.8 mV at x.
     - serious
     - C_S = 16 units; the error budget is kept at x in the README.
     - alpha is printed by the ``comparator``, ``dac`` and ``noise`` benches (0.52 to 0.56 with the drawn array); column_corners at every corner. The budget at x is not met: the worst comparator sample is 2.87 mV at x (listed in ``signoff/pending``).
   * - 9
     - C_X of 3 to 5 fF crosses the 0.25 LSBm row near 4.4 fF, and a compensating C_X/8 cannot be a MIM.
     - serious
     - The bridge is one MIM larger than a unit, resized from the level-8 error on the extracted array to w = 3.06 µm (20.22 fF against 19.85 fF). The X ties sit beside the shift block.
     - shift_levels on the extracted array, 20 samples at every corner (at most 0.138 LSBm); own row array_level8 of ``signoff/cap_array.toml`` (at most 0.018 LSBm); the planted fault bridge_plain_unit fails array_level8 at all four corners.
   * - 10
     - Nine 3-bit codes sum to at most 63, so a tile cannot give 72 levels over 0.4 V.
     - serious
     - Stated in the README and the datasheet: LSBm steps up to 350 mV and one coarse bin above. No row is eased.
     - model_thresholds holds all 72 thresholds, the nine full-scale ones from the same unit values (0.43 to 0.45 LSBm over 100 draws at the four corners). ``tests/test_image.py``: the full-range sinusoid (0 to 400 mV) is a PSNR case (32.9 dB ideal, 33.0 dB through the model at every corner, row psnr), and ``test_top_bin_placed_at_its_middle`` and ``test_just_below_top_bin_is_not_pulled_up`` hold the top bin.
   * - 11
     - SHR opening and SEL falling in the same cycle let COL slew 2.8 mV at ss_cold.
     - serious
     - SEL_B rises at cycle 22, two cycles after SHR opens.
     - The logic bench checks every output in every cycle; the column bench reads x at the two releases and prints ``min_margin_lsbm``.
   * - 12
     - Held nodes float for up to 23 cycles and unequally on the two sides.
     - minor
     - Switch lengths and types chosen for leakage at ff_hot, regular-Vt pfet halves on the offset ties.
     - ``dac`` bench prints ``hold_drift_mv``; column_corners at ff_hot.
   * - 13
     - The first conversion after reset has no pixel reset before it, and RST_B may float during reset.
     - minor
     - The controller holds RST_B low and every switch open during reset; the first conversion is discarded.
     - logic_reset (no unknown output after reset in Icarus); the column checker fails if VALID is high for the first conversion.
   * - 14
     - The CPU estimate left out planted faults, the column runs, the model and the layout checks.
     - minor
     - Each offset search is one transient; the planted faults aim at the logic bench, the array's own rows and LVS, and the model's thresholds, which run without samples.
     - CI wall time in the README (751 s on 8 cores with extraction and the extracted 20-sample rows, before the model; the column's sign-off with the model took 601 s with its build).
   * - S1
     - The column rows run without mismatch, while the plan's own worst comparator sample, referred to x, plus sampling charge, shift error and gain error reaches about 4 mV against a 2.78 mV margin.
     - serious
     - The README keeps the error budget at x. Its linear worst case (3.5 mV on the schematic) is still above the margin, so the column bench also runs with fixed-seed mismatch in its own row.
     - Row column_mismatch of ``signoff/column.toml``, two samples at each of the four corners: 18 of 18 in all eight. The linear worst case is now 5.0 mV (listed in ``signoff/pending``).
   * - S2
     - With AZ on and a fixed tail only the load diodes restore the common mode (tau about 120 ns), so P at cycle 8 minus N at cycle 20 freezes up to 12 mV at x.
     - serious
     - Common-mode feedback from P and N into the preamp tail, always on, so nothing is switched between cancellation and conversion. Its reference halves reach the tail through a 1:4 mirror, which gives the loop gain of the first cut's 6.4 µA with 1.2 µA.
     - Row cm_loop_phase_margin (97° to 99°); ``comparator`` prints ``release_error_mv`` (0.007 mV at tt and 0.015 mV at ss_cold without mismatch, up to 0.18 mV over 20 samples at ss_hot).
   * - S3
     - The row phase of the shift order after reset was undefined, so a kept code could be paired with the wrong k.
     - serious
     - VALID stays low for the discarded conversion, the first valid conversion is row 0, and shift[3:0] holds the k of the code shown while VALID is high.
     - logic_bench checks all three; the column checker derives k from the row count of valid conversions and compares it with shift[3:0].
   * - R1
     - With P-side and N-side shift units in a checkerboard, X couples about 2.7 fF to the other X and 0.9 fF to the other side's plates, and level 8 lands near −0.45 LSBm. The unit mismatch is 0.93 % (the kit's MIM card), not the 0.15 % that the budget assumed, and takes about 0.15 LSBm of the row alone.
     - serious
     - The P-side shift units and bridge fill the left half of the centre rows and the N-side ones the right half, fenced by metal 4 guards on VREFN, and the bridge was resized from the extracted level-8 error. The mismatch comment and the README's error budget use 0.93 %, and an own deck (dac_card) adds the part of it that the combined models leave out.
     - ``tools/array_couplings.py`` on the extracted array: XP 0.17 fF to the other side's plates and none to XN, XN none to either. dac bench on the extracted array at tt without mismatch: level 8 at +0.035 LSBm before the resize. Rows shift_levels (0.138 LSBm) and shift_levels_card_mismatch (0.177 LSBm), 20 samples at every corner. The model takes every coupling of X from a capacitance run of the extracted array at the corner and draws the card's 0.93 % a unit; row model_agreement holds its shift levels within 0.014 LSBm of the transistors' at every corner. ``tests/test_model.py``: ``test_unbalanced_bridge_gives_closed_form_shift_error``, ``test_x_load_is_absorbed_by_a_larger_bridge``, ``test_x_coupling_to_its_own_plate_acts_as_bridge``, ``test_coupling_between_the_x_nodes_acts_as_twice_the_load`` and ``test_x_coupling_to_the_other_plate_lowers_the_shift``; ``tests/test_model_bench.py``: ``test_converter_takes_out_the_units_and_moves_the_termination_fringe``. The planted fault bridge_width_typo (bridge typed 3.6 µm) fails model_thresholds.
   * - R2
     - Cs units beside Cr units couple BR's swing into the floating BS and move Vs by 1.1 mV to 2.3 mV at x after every bright pixel.
     - serious
     - Cs and Cr hold different rows and columns of the array, so no Cs unit faces a Cr unit. BS escapes upwards to its own bus, BR downwards, with VREFN tracks beside BS.
     - Own row array_bs_br_coupling of ``signoff/cap_array.toml``: 0.284 fF (at most 0.3). Own row column_after_bright: the column converts 62.5 LSBm nine times and then 0.5 LSBm, 18 of 18 at every corner.
   * - R3
     - At a 4.5 µm pitch capm.11 leaves no room to wire a bottom plate out between units.
     - serious
     - Bottom plates escape on metal 2 through one via2 tab a unit, on a 4.8 × 4.5 µm pitch.
     - DRC of ``signoff/cap_array.toml`` (the kit's KLayout deck and Magic's full rules): 0 errors. The planted fault shift_unit_on_msb_track fails its LVS.
   * - R4
     - The reconstruction placed a window sum of 63 at 352.8 mV and ended the c = 7 interval at 8Δ − kΔ/9, which gives 27.7 dB on a full-range sinusoid.
     - minor
     - Sum 63 placed at 375 mV, the c = 7 interval ends at full scale, k map from the sequencer's phases.
     - ``tests/test_image.py``: ``test_full_range_sinusoid_psnr`` (32.9 dB with the ideal quantizer, at least 30 dB), ``test_top_bin_placed_at_its_middle`` (a flat 380 mV patch within 25 mV), ``test_top_code_with_largest_shift_stays_high`` (a c = 7, k = 8 pixel above 355.6 mV), ``test_wrong_phase_is_caught`` and ``test_wrong_phase_costs_psnr``. ``tests/test_shift_order.py`` runs the controller RTL in Icarus and matches its shift order with the reconstruction's. Row psnr: 33.0 dB through the model at every corner.
   * - R5
     - The common-mode feedback is a second loop around the preamp, and no row held its stability.
     - minor
     - An own row held its phase margin to 60° at every corner. The two-stage preamp has no common-mode loop: its second stage's loads set the plates' common mode, and an own row holds the gain of the common-mode path around the ties under −20 dB, so that no loop closes.
     - Row cm_loop_gain (``preamp_loop`` prints ``cm_loop_peak_db``, −44 dB to −37 dB at the four corners); ``tests/test_preamp_loop_deck.py`` runs the deck's control block on linear stand-ins with and without a common-mode crossing.

   * - B1
     - The first target for the step beyond the specification, a comparator sigma at x of 0.5 mV, does not close the column rows' 2.78 mV margin, and the budget left out the MSB groups against Cs, whose mismatch at the MIM card's 0.93 % a unit gives a sigma near 1.04 mV at the 350 mV thresholds. That is a gain error, which removing the common offset does not take away.
     - serious
     - The error at x is judged as a column yield from the model's yield bench, with an own row at 99 % at every corner. The unit size and the comparator were chosen again together: 4 × 4 µm units (0.70 % a unit) and a two-stage preamp with offset storage around both stages. Units of 5 × 5 µm and 4.5 × 4.5 µm, which the yield alone favours, left 5 mV and 2.2 mV of sampling error at ss_hot, because the preamp and the column load cannot settle the top plates after BS's larger kick within the Vs window at this power. Three attempts are recorded in the design notes, and the row stays listed.
     - Row column_yield (model_yield), with its terms measured apart: rows comparator_offset_x (worst of 20 samples at x, each through its own alpha), sampling_error, coarse_gain_error and coarse_settling_error. ``tools/yield_study.py`` gives the yield against unit size, comparator sigma and a common systematic error (``tests/test_yield_study.py``). The column bench's two mismatch samples a corner and ``make column-tail`` (``doc/column_tail.md``) show single misses in agreement with the yield. Figures in the README, section Column yield.
   * - B2
     - τ ≤ 5 ns for 2 MS/s at every corner at the preamp's gain and load needs 1.84 times the gm, 4.7 µW to 8.6 µW more, and a two-stage preamp about 5 µW more, against 0.6 µW left under the 21 µW row.
     - serious
     - The comparator keeps τ ≤ 10 ns and spends power on offset, not speed. The power split was written from gm/C before the topology was chosen, and the bias reference was cut from 1.24 µA to 0.38 µA a column with the same gate voltages, which paid for the second preamp stage and the larger array's reference charge. The 2 MS/s stretch row stays at tt.
     - Rows analog_power (20.3 µW at tt) and analog_power_margin (≤ 21 µW, met); rows preamp_output_tau (10.3 ns at ff_hot, missed and listed) and az_loop_phase_margin. The preamp bench does not yet print gm, C_out and the branch current at every corner, which is listed in ``signoff/pending``.
   * - B3
     - The 2 MS/s bench returns 4 for 5 in conversion 14 at tt, which the preamp's output time constant does not explain, and the flow timed the COMP input only at 32 MHz.
     - serious
     - Traced, not fixed: the strobe trace shows P − N already of the wrong sign at the last strobe (−0.17 mV, where 1 MS/s gives +1.4 mV), with COMP 5.4 ns ahead of its capture edge. At 64 MHz the offset-storage loop and the common-mode feedback leave both plates about 2.2 mV short of their level when BS is released, and every B conversion carries P − N about 1.6 mV low. The fix belongs to the preamp or the timing plan. The flow also times the controller at 64 MHz with the drawn latch's decision time at ss_cold as the COMP budget.
     - ``tools/strobe_trace.py`` after both column benches (``tests/test_strobe_trace.py``); the flow prints setup_slack_64mhz_ns (1.61 ns) and hold_slack_64mhz_ns (0.104 ns). The stretch row column_2msps stays missed and listed.
   * - B4
     - CI took about 35 minutes on an 8-core machine, set by the 16 column transients on the extracted core, and the steps beyond the specification would add more.
     - serious
     - The column bench caps its time step at 4 ns, moves the sampler's on-resistance to a DC deck of its own, places its inputs with one Newton step in a preamble of five conversions and saves only the nodes that its figures use. A run takes about 2.8 minutes at tt instead of 4.4. The tail of the mismatch spread runs outside CI (``make column-tail``).
     - ``.ci/run`` on a clean clone of dfc67f2: 1340 s on 8 cores, with column runs of 2.2 to 3.9 minutes each among eight parallel simulations. The README gives the cost of one column run and of the whole CI.
   * - D1
     - At 2 MS/s inputs near either end of the range convert wrongly, which the bench's two mid-range inputs hid.
     - minor
     - Not fixed. The stretch row is written as missed.
     - Listed in ``signoff/pending`` (column-2msps-range).
