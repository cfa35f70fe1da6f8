Design review table
===================

Every finding of the design reviews (R1 to R10 on the plan, R11 to R18 on the first cut, R19 to R24 on
the plan of the tile, crossings and budget, R25 to R31 on the built specification and the plan of the
drawn ADC core and the periphery, R32 to R37 on the plan of the column on its pitch, R38 on the supplies' order) and the level shifter's pairing case, each with the failing case, its
severity, the fix or the reason for none, the test or run that shows it, and its result now. Severity:
*high* would give wrong codes or miss a row; *medium* would hide a miss or make a figure
untrustworthy; *low* is a record or a tidy-up. "CI run" is `.ci/run` on a clean clone of commit
fefbae6, named in doc/runs.md; its column figures come from the drawn pixel site's extraction in every
row of the column and the drawn ADC core's, with the row drivers, shifters and bias schematic. R28, R29
and R31 give their results from the CI run of commit c686f0d (doc/runs.md), in which the periphery is
drawn and every analog block of the column is simulated as its extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result now
   * - R1
     - The kit's gating cell gives cclk high while clk is high, so the comparator would decide on a
       settling DAC: every code wrong.
     - high
     - cclk from sg13g2_lgcp_1 clocked by the inverted clk, its enable from rising-edge flops.
     - column bench conv_error_lsb <= 1 at every corner (row main_conversion); the logic bench's
       check of cclk's edges.
     - Met: conv_error_lsb 1, 1 and 0 LSB at typ, slow_cold and fast_hot (CI run). The logic bench checks that cclk rises only at falls of clk, six times a read: met, failures 0 around the model at doc/model/typ.params (CI run).
   * - R2
     - Row select rising at c0 while sns floats moves sns by up to 1.3 LSB, depending on Cf.
     - high
     - `next` high in c6; the outside register moves sel at c7's rise while rst_k holds sns.
     - column bench drives sel from `next` (benches/column_ctrl.sv); law_error_codes, min_step_codes.
     - Met: law_error_codes 0.22 at typ (row), 0.44 at slow_cold and 0.22 at fast_hot (printed); min_step_codes 1 at every corner (CI run).
   * - R3
     - settle_ns referred to adc_in at the sampling instant could never exceed 250 ns.
     - medium
     - Reference is adc_in 4T after cplb's fall, in a held read.
     - hold bench settle_ns; tests/test_hold.py::test_a_late_settle_prints_more_than_one_cycle.
     - Met: settle_ns 101.6 to 103.3 ns over the three corners (CI run, stretch row); the pytest case passes.
   * - R4
     - Shared rst/cplb reset and couple every pixel each read: ~17 nA per unselected pixel, and
       data-dependent crosstalk from swinging neighbours.
     - high
     - A row driver per row (rst_k = rst OR !sel_k, cplb_k = cplb OR !sel_k); unselected rows stay in
       reset as a grounded guard.
     - hold bench pixel_leak_na (row leak_unselected); the crosstalk target.
     - Met: pixel_leak_na 0.15 to 0.47 nA, worst at fast_hot, against 5 nA (CI run). Crosstalk: see R22.
   * - R5
     - The last 10 fF step had ~3 % margin at fast_hot.
     - high
     - C0 ~ 31 fF (Cs ~ 15 to 17 fF, k 0.49); DAC DNL plus kickback <= 0.15 LSB near codes 6 to 12.
     - column bench min_step_codes and min_step_lsb at every corner.
     - Met: min_step_codes 1 at every corner; min_step_lsb 1.32 at typ, 1.39 at slow_cold, 1.23 at fast_hot (CI run, extracted sites and ADC core); DNL at most 0.0012 LSB at every crossing (doc/crossings.md).
   * - R6
     - Cp <= 12 fF was below the plate alone.
     - high
     - Cp estimated at ~16 fF on the schematic; Cs resized against the extracted Cp.
     - tile_read prints Cs and Cp of the extracted tile; the column on the extracted sites.
     - Done: tile_read on the extracted tile gives Cs 17.45 fF and Cp 17.89 fF at typ (k 0.494); Cs was resized once on the extracted site (cmim 3.32 um); the column runs on the extracted sites (CI run).
   * - R7
     - The droop budget failed its row (0.33 LSB against 0.25), and "over one read" matched no
       interval.
     - high
     - Droop over one read is sns held 8T after coupling at Cf = 0; leak <= 0.15 nA.
     - hold bench droop_lsb at every corner (row droop).
     - Met: droop_lsb 0.022, 0.020 and 0.021 LSB at typ, slow_cold and fast_hot against 0.25 (CI run, extracted sites and ADC core).
   * - R8
     - The shifter was sized at a pairing that is not its worst (ss cold against sf cold, VDDA 3.6 V,
       VDDL 1.08 V).
     - high
     - Size at that pairing; no hv cascode over an lv pull-down.
     - signoff/lshift.toml (typ, sf_cold_hi, ss_cold_hi), run by `make test`; the crossings.
     - Met: worst flip 2.90 ns (ss_cold_hi, falling input) against 20 ns; the crossings give at most 3.11 ns (doc/crossings.md).
   * - R9
     - CI time was unbudgeted.
     - medium
     - A per-bench budget; the mismatch bench reads once from a defined state.
     - doc/runs.md.
     - Superseded by R16 and R21: see there.
   * - R10
     - 10 uA into a matched diode gives a 10 uA tail, not the 20 uA of the budgets.
     - medium
     - The tail is two unit devices of colbias's diode: 20 uA from ibias 10 uA.
     - hold bench tail_ua; column bench power_mw.
     - Met: tail 19.7 to 20.0 uA over the corners (hold tail_ua); power_mw 0.125 at typ against 0.4 (CI run).
   * - R11
     - `make` passed without its result: the post script failed, `| tee` hid the status, no codes.
     - medium
     - `make` checks (and installs when missing) requirements.txt, runs recipes with pipefail, and
       fails when the eight codes are not printed.
     - tests/test_make.py plants tests/faults/make_post_import.patch on a copy and runs `make column`.
     - The test passes: `make` exits non-zero and the post's ModuleNotFoundError is shown.
   * - R12
     - The leaf benches ran only through an uncommitted configuration, so the crossings could not be
       reproduced.
     - medium
     - benches/crossings.toml (outside signoff/) declares the leaf cells' shortest benches at the
       crossings; `make crossings` runs it and writes doc/crossings.md.
     - `make crossings`.
     - Done: `make crossings` on the files of commit 6b769f4 met all 26 budgets at all six crossings and typ, adc_read on the drawn core among them (doc/crossings.md, doc/runs.md); no block needed mending.
   * - R13
     - droop_lsb = abs(start - end) let opposing moves cancel: fast_hot read least.
     - medium
     - droop_lsb is the largest excursion over the 8T window; what moves sns at fast_hot is in
       doc/design.md (the follower's settling lifts it, MN1's leak pulls it down).
     - hold bench at every corner; tests/test_hold.py::test_a_node_that_leaves_and_returns_reads_its_excursion.
     - Met: droop_lsb is the excursion (0.020 to 0.022 LSB, CI run); doc/design.md says what moves sns: the follower's settling lifts it, MN1's leak pulls it down; the pytest case passes.
   * - R14
     - rst and cplb returned together at c2's rise: sns dipped to -0.22 V at slow_cold.
     - medium
     - cplb returns at c2's rise while sns floats, rst at c2's fall (see R23).
     - column bench sns_min_v at every corner.
     - Met: sns_min_v -42, -40 and -48 mV at typ, slow_cold and fast_hot (CI run; column bench on the extracted sites and ADC core), against -0.22 V before.
   * - R15
     - power_mw omits the logic (sar_ctrl in d_cosim draws nothing).
     - low
     - The datasheet adds the routed sar_ctrl's power at typ beside the transistor figure.
     - the flow script's power at typ; the datasheet.
     - Done: the datasheet's power table gives 124.4 uW from VDDA and 0.5 uW from VDDL at typ on transistors, and beside them sar_ctrl's 13.2 uW at typ, the routed block's report_power in the flow (an estimate, not in the column's figure) (CI run).
   * - R16
     - CI did not fit a 2-core machine (~7,900 s of simulation CPU before the tile, model and flow).
     - medium
     - The whole of `make test` within 9,000 s of simulation CPU; the mismatch read lighter.
     - doc/runs.md: CPU seconds per bench and corner from the named CI run, and the total.
     - Met for the total: 8,434 s of simulation CPU in the CI run (with `make crossings` beside it for its first 13 minutes), the drawn ADC core, its bench and fault, the noise bench, the model, logic, flow and all five faults included (doc/runs.md), against 9,000 s; the run took 21 min on eight cores. The CI run of fefbae6, alone, took 7,445 s without the noise bench (56 s). Two shares of the budget are over: the mismatch read, 55 to 97 s a run (58 to 86 s alone) against 55 s after four recorded attempts, and the hold, follower_ac and lshift benches, 168 s against 150 s; both on signoff/pending as cpu-budget.
   * - R17
     - Two review tables.
     - low
     - One table, this file; doc/review.md dropped.
     - this file.
     - Done.
   * - R18
     - Summarising headers; definitions repeated across files.
     - low
     - rtl/sar_ctrl.sv opens with one sentence; ``measure/*.py`` and cells/column.spice lose their
       headers; each figure is defined once, in doc/design.md.
     - the files.
     - Done.
   * - R19
     - Pixel and follower drawn as separate cells would leave what lies under the plate out of every
       column netlist, and Cs resized on the tile would overshoot k in the column.
     - high
     - One drawn pixel_site a pitch (plate, Cs, switches, follower, bus segments); the tile is 2 x 2
       sites; every row of cells/column.spice is a pixel_site, and column.toml keys its layout.
     - tile_read on the extracted tile; column, mismatch, hold and follower_ac on the extracted site.
     - Done: tile_read on the extracted tile (sense_frac_0ff 0.466 to 0.513 against 0.53) and the column, mismatch, hold and follower_ac rows on the extracted site (and the drawn ADC core), all met at every corner (CI run).
   * - R20
     - A row line under the plate that falls as cpl rises subtracts from Cs.
     - high
     - rst_k, cplb_k and selb_k run in the gap between plate rows, never under a plate.
     - tile_read prints each row line's coupling into sns; column min_step_lsb at fast_hot.
     - Met: no row line under a plate; tile_read prints the coupling into sns: rst0 101 aF, cplb0 90 aF, selb0 9 to 20 aF, the other row's lines 21 to 27 aF; min_step_lsb 1.23 at fast_hot (CI run).
   * - R21
     - The CPU budget did not close once faults rerun their rows at every corner.
     - medium
     - Faults counted; faults aimed at short benches; seconds from the named CI run.
     - doc/runs.md.
     - Met: the five faults rerun their row at every corner where it has one and are in doc/runs.md: 136 s for the hold fault, 743 s for the model fault (the model bench), under 1 s for the logic fault, 7 s for the tile's layout fault and 76 s for the ADC core's, 962 s against 1,500 s (CI run). The model's fault is aimed at model_agreement, not model_monotonic: the one slip tried for that row, the comparator's inputs swapped, leaves every code at 0 in the model (doc/design.md, Departures), and the model bench costs the same whichever row it is aimed at. With the DAC drawn, the model's fault is made in the schematic and the drawing alike (tests/faults/dac_bit3_slice_on_bit4.patch), so that LVS still matches.
   * - R22
     - The crosstalk target could not show anything: the same-row neighbour's plate coupling is beyond
       the extractor's 8 um reach.
     - medium
     - Read both pixels of a row; move the neighbour's Cf from 0 to 60 fF; add the plate-to-plate
       coupling as a stated estimate.
     - `make crosstalk` at typ and fast_hot.
     - Done: -0.410 LSB at typ and -0.416 LSB at fast_hot with an estimate of 0.76 fF between the facing plates (`make crosstalk`, commit 70b0ca5); -0.001 LSB without it. Under 0.5 LSB; doc/design.md says what would cut it.
   * - R23
     - R14's first remedy (rst first) would force Cs*VDDA through MN1: sns near -0.45 V.
     - high
     - cplb at c2's rise, rst at c2's fall (rtl/sar_ctrl.sv).
     - sns_min_v at every corner.
     - Met: sns_min_v -42, -40 and -48 mV at typ, slow_cold and fast_hot (CI run; column bench on the extracted sites and ADC core), against -0.22 V before.
   * - R24
     - follower_ac could not open the loop on the drawn follower.
     - low
     - fb stays a port of pixel_site, tied to col in cells/column.spice.
     - follower_ac on the extracted site.
     - Met: follower_ac on the extracted site and ADC core: pm_deg 87.4, 89.5 and 85.7 deg at typ, slow_cold and fast_hot (CI run).
   * - R25
     - The ADC decided about 15 mV below its code edges in whole-column reads (9 of 20 mismatch samples
       at typ read one code high, 6 to 20 mV below the edge), and the model did not know it.
     - high
     - Parts found on the drawn adc_core (doc/failures.md, ADC core): adc_in's kick at the sampling
       instant, the top plate's charge from the top switch and the decisions, the comparator's own
       switching point, the solver's decision error within about 3 mV of an edge; the top switch's PMOS
       matched to the NMOS's charge (0.5 to 1.0 um); the model's threshold fitted from eight conversions
       of the drawn core around code edges. Three attempts recorded.
     - adc_read prints thr_shift_mv at each corner; the model bench's agree_codes and adc_thr_mv with the
       new fit; the mismatch samples' codes against their vsample.
     - Met: adc_read's thr_shift_mv -3.0, -2.9 and -3.2 mV at typ, slow_cold and fast_hot on the drawn core (top plate -3.2, -2.3, -4.1 mV; comparator within +-2.4 mV), under the 15 mV found; conv_error_lsb 1 at every corner (read 7 at the mid-scale edge, bit 5 0.1 LSB light); the model's threshold from conversions -3.7, -2.6 and -5.6 mV, agree_codes 0 at every corner (1 at slow_cold before); the mismatch samples at typ: 3 of 20 read one code high, 5 to 16 mV below the edge (9 of 20 before) (CI run). Three attempts in doc/failures.md, ADC core.
   * - R26
     - No noise figure at all.
     - medium
     - The noise bench (benches/noise.sp, measure/noise.py): .noise of the follower with its load on the
       extracted site and core, kT/C of the sense node and of the DAC, the comparator's pair and hold
       capacitors; the read's input-referred noise, rms, stated as an estimate.
     - noise bench at each corner (signoff/column.toml, no row); datasheet table.
     - Done: noise_mv 0.86, 1.05 and 1.22 mV rms (0.018, 0.020 and 0.022 LSB) at slow_cold, typ and fast_hot, an estimate; the comparator's pair and hold capacitors give most of it (CI run; stretch row read_noise_stretch, which gates nothing, so that signoff runs the bench).
   * - R27
     - The model bench hung or ran no control where the project's path held a capital letter.
     - high
     - Each of the model bench's simulations in its own folder, the logic's file linked there as
       ./cosim0.vvp; `make test` runs every configuration and fails at the end.
     - tests/test_model.py::test_decks_under_a_root_with_capitals_name_no_capital_in_sim_args;
       `.ci/run` on a clean clone under a path with capitals.
     - Met: the pytest case passes; `.ci/run` green on clean clones under two paths with capitals (CI run and the run of fefbae6), the model bench's reads and conversions under lower-case links.
   * - R28
     - The first read after reset would find its follower off.
     - high
     - fon high while rst_n is low and whenever no read runs; in a read low from c2's rise to c7's rise
       (rtl/sar_ctrl.sv); each row driver makes selb_k = NAND(sel_k, fon).
     - the column bench's first read, the mismatch codes, the model's reads; the logic bench's reference
       and the reset test with fon; the planted fault logic_fon_reset (fon cleared at rst_n).
     - Met: the column bench's first read after reset (0 fF) reads 33, 31 and 34 at typ, slow_cold and fast_hot, as before fon; the mismatch samples, each the first read after reset, read 46 or 47 at typ, 45 or 46 at slow_cold and 47 or 48 at fast_hot (sigma 0.22 to 0.49 LSB), the model's transistor reads agree with the model (0 codes); the logic bench 0 failures and the reset test 0 unknown outputs with fon; logic_fon_reset caught by logic_bench with 8 failures (CI run of c686f0d).
   * - R29
     - The CPU budget did not close with the drawn blocks.
     - medium
     - adc_read without shifters (bridges with the shifters' edges and resistance), eight conversions,
       its fault on that bench; every device of the drawn shifters, row drivers and bias one finger;
       the column's device count and CPU before and after in doc/runs.md.
     - doc/runs.md, CPU per bench and corner of the CI run, and the column's devices before and after.
     - The total met in the CI run of c686f0d, 7,725 s of 9,000 s (8,434 s in that of a0970df), and missed in that of cfbaa80 on the same decks, 9,793 s, every column deck 25 to 60 % slower that hour (doc/runs.md). The column's deck holds 1112 MOS and 4130 capacitors against 1066 and 2736 with the periphery schematic; the shifter extracts as 10 MOS (14 if drawn as its two-finger schematic); the column bench took 436 to 451 s a corner. The periphery's configurations cost 18 s of simulation. Two shares stay over and listed (signoff/pending, cpu-budget): the mismatch read (4,107 s against 3,300 s) and the small benches (179 s against 150 s).
   * - R30
     - hold, follower_ac and the model's decks simulated the DAC without its wiring once the estimates
       went.
     - high
     - Every deck that used the mux, the DAC or the comparator instantiates adc_core, so that each
       simulates its extraction.
     - the model's fitted dac_att and weights from the extracted core; follower_ac on the extracted load.
     - Met: hold, follower_ac, noise, model_front, model_dac and model_cmp instantiate adc_core; dac_att 0.884 at typ from the extracted core (0.905 before, with estimates), bit 5's fitted weight 0.4989 (DNL at most 0.18 to 0.20 LSB); follower_ac's pm_deg 85.7 to 89.5 deg on the extracted load (CI run).
   * - R31
     - fon and tsamp would fall on the same edge.
     - medium
     - fon falls at c2's rise, when the DAC's bottom plates leave the column, a cycle after tsamp's fall
       at c1's; a line estimate for fon in cells/column.spice (24 rows' driver inputs and bus segments,
       245 fF, from one extracted row driver).
     - the column bench at every corner; the logic bench checks fon's edges against the edge table.
     - Met: conv_error_lsb 0 at every corner (each read's code against adc_in at its sampling instant), the codes as before fon but the 10 fF read at typ, 39 where it read 40 (its sampled voltage now 2.0 mV above the N = 24 level); the logic bench's reference holds fon low from c2's rise to c7's rise, 0 failures (CI run of c686f0d).
   * - R32
     - The drawn DAC's MSB was about 0.1 LSB light, and it alone held adc_conversion at its limit (the
       mid-scale read 7 read 31 where 32 was right).
     - high
     - In the pitch redraw every unit drops alike under its own plate, a VSS Metal4 shield lies under
       every gap, the bits join on Metal3 and Metal2 under it, and the top plate is one TopMetal1 sheet
       0.9 um past the core with the dummy ring under a VSS band; the top switch's and the comparator's
       isolation gates' lines leave away from the top plate.
     - `make dac_coupling` (measure/dac_coupling.py on the extracted core); adc_read at every corner;
       the model's fitted weights and DNL.
     - Met: the top plate couples 0.3157 to 0.3162 fF a unit to each bit's bottom-plate wiring, a
       spread of 0.15 % (2 % allowed), the MSB's weight error +0.0013 LSB (0.03 allowed); swon and swonb
       0.11 and 0.10 fF onto the top plate (0.27 and 0.46 before). adc_read: every read at its ideal
       code at every corner, the mid-scale read 7 reading 32 (conv_error_lsb 0); the model's fitted bit-5
       weight 0.5004 to 0.5006 and the DAC's largest DNL 0.006 to 0.009 LSB (0.16 to 0.20 before) (CI run of
       3a444bb).
   * - R33
     - The column could not be repeated for a column-parallel array: adc_core was 108 x 53 um.
     - high
     - adc_core redrawn 50 um wide; the readout slice and the column macro drawn on the 50 um pitch, its
       LEF from Magic; the seams checked on array_seams.
     - the GDS widths; signoff/column_macro.toml (DRC, LVS, lef, pex, macro_read); array_seams' LVS.
     - Met: adc_core 50.00 x 97.16 um, readout 50.00 x 193.11 um, column_macro 50.00 x 1793.11 um
       (`make layout`); column_macro.toml SIGNOFF PASS: DRC zero errors, LVS match for column_macro,
       array_seams and rowdrv, the lef check (CLASS BLOCK, 144 pins), macro_read conv_error_lsb 0 at
       every corner (CI run of 3a444bb).
   * - R34
     - A span of two codes on the macro passes a bit-order slip that the hand netlist repeats.
     - high
     - macro_read's row is each read's code against v(adc_in) at its sampling instant; cells/column.spice
       instantiates column_macro, so the column's rows run on the readout netlist that LVS ties to the
       drawing.
     - macro_read at every corner; the column rows on column.spice with column_macro inside.
     - Met: macro_read reads 33 and 52 at typ, 31 and 51 at slow_cold, 34 and 53 at fast_hot, each at
       its ideal code; with b1's and b2's shifters swapped in a scratch copy (hierarchical netlist, typ)
       the 60 fF read gave 50 against 52, conv_error 2 LSB: the row fails it (run once, not a planted
       fault). The column's rows all hold on column.spice with the macro (CI run of 3a444bb).
   * - R35
     - Nothing joined the row drivers to the row lines that they are drawn to abut.
     - high
     - array_seams: two rowdrv cells at the left of two columns of two sites on their readouts, its LVS
       against a netlist that wires each driver's outputs to its row's pins and the two columns' lines
       together.
     - array_seams' LVS; a copy with two of rowdrv's output tracks swapped; the planted fault
       vddl_rail_short_of_edge.
     - Met: array_seams' LVS matches (612 devices, 40 ports); a copy with rowdrv's rst_k and cplb_k
       tracks swapped passes DRC and rowdrv's own LVS and fails array_seams' (run once while drawing);
       vddl_rail_short_of_edge, which DRC and the macro's own LVS pass, is caught by array_seams' LVS
       (CI run of 3a444bb).
   * - R36
     - The macro's CPU left out the layout checks and the fault's rebuild.
     - medium
     - Their seconds counted in doc/runs.md with the simulations; the seams checked on the small
       array_seams.
     - doc/runs.md of the CI run.
     - Counted in doc/runs.md: column_macro.toml's DRC, LVS, extraction and lef check 14 to 19 s each
       (wall), its fault 10 s, `make lef` 32 s of CPU. Not met: the total is 12,111 s of simulation CPU
       against 9,000 s (the mismatch read 6,915 s on Sparse; the macro's read 391 s), open in
       signoff/pending (cpu-budget) (CI run of 3a444bb).
   * - R37
     - The macro had no pin for the finger.
     - medium
     - sns0..sns31 are ports of column_macro, labelled on each plate's TopMetal2 (TopMetal2 pins in the
       LEF).
     - macro_read puts Cf on the ports.
     - Met: the LEF's sns0..sns31 are TopMetal2 pins; macro_read's two reads' v(adc_in) differ by 19.4
       LSB at typ (18.7 to 19.9 over the corners) (CI run of 3a444bb).
   * - R38
     - With VDDA up and VDDL not, every level shifter conducts from VDDA to VSS.
     - low
     - The order stated: VDDL up before or with VDDA, down after it.
     - None (documents only).
     - Stated in doc/datasheet.md (Conditions) and the README.
   * - LS
     - The level shifter flips only if its NMOS (VDDL on its gate) overpowers a cross-coupled PMOS
       with VDDA of drive; slow NMOS against fast PMOS (mos_sf), cold, VDDA 3.6 V, VDDL 1.08 V is in
       no column corner.
     - high
     - Sized at both sf and ss, -40 C, 3.6 V / 1.08 V (reasons beside the devices in
       cells/lshift.sch); kept as rows in signoff/lshift.toml.
     - signoff/lshift.toml: flip time of both edges < 20 ns, static current < 10 nA.
     - Met on the drawn shifter: rise flip 2.09 to 2.38 ns, fall flip 2.68 to 3.35 ns, static current at most 0.0014 nA over typ, sf_cold_hi and ss_cold_hi (CI run of c686f0d; on the two-finger schematic 1.87 to 2.12 and 2.37 to 2.90 ns in the run of fefbae6).
