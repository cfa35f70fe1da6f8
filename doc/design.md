# Design notes: the readout column

What was built, and where and why it departs from the architecture (version 4). Figures stand in the
README's table and in doc/runs.md, each with the run that made it.

## Blocks
Leaf cells are xschem schematics in cells/ (one block a file, each with its symbol; the symbol's pin
order is the subcircuit's port order). `make netlists` writes build/cells/NAME.spice. The pixel site
(cells/pixel_site.spice: the pixel and its follower under one plate), the tile (cells/tile.spice, 2 x 2
sites) and the column (cells/column.spice) are written by hand. The reasons for each device's size
stand beside it in its schematic.

The pixel site and the tile are drawn by layout/tile.py (`make layout`, KLayout with the kit's PCells,
into build/gds/; doc/tile.png, from layout/png.py). signoff/tile.toml judges them drawn (DRC, LVS,
extraction, and tile_read on the extracted tile); signoff/column.toml keys pixel_site's layout, so every
deck that instantiates it (column, mismatch, hold, follower_ac) simulates its extraction. The ADC core,
adc_core (cells/adc_core.spice: the column mux, the DAC and the comparator), is drawn by layout/adc.py
from the cells of layout/adc_dac.py and layout/adc_cmp.py (section "The drawn ADC core"); signoff/adc.toml
judges it drawn, and column.toml keys its layout, so every deck that uses the mux, the DAC or the
comparator (column, mismatch, hold, follower_ac, noise and the model's decks) simulates its extraction.
The row driver, the level shifter and the column bias are drawn too, each by its own script
(layout/rowdrv.py, layout/lshift.py, layout/colbias.py; section "The drawn periphery"), each judged drawn
by its own configuration (signoff/rowdrv.toml, signoff/lshift.toml, signoff/colbias.toml), and keyed in
column.toml: every analog leaf of the column is simulated as its extraction. layout/draw.py holds the few
drawing helpers that the scripts share. The column itself is drawn as one macro on the 50 um pitch,
column_macro (cells/column_macro.spice by hand; layout/readout.py and layout/column.py; section "The
column macro"), judged by signoff/column_macro.toml; cells/column.spice instantiates it, so that the
column's rows run on the readout netlist that LVS ties to the drawing. The pixel's schematic carries no wire-load estimate: its plate, buses and
wiring come from the extraction. Cs (cap_cmim 3.32 x 3.32 um) was sized against the site's extracted
Cp for k = Cs/(Cs+Cp) = 0.49 at typ; tile_read prints the k, Cs and Cp that the read sees.

| block | ports |
|---|---|
| pixel | sns rst cplb VDDA VSS |
| follower | in fb out vbp selb VDDA VSS |
| colbias | vbp ibias VDDA VSS |
| rowdrv | rst cplb sel selb fon rst_k cplb_k selb_k VDDA VSS |
| colmux | a b en enb VDDA VSS |
| sardac | vin top vcm samp sampb tsamp tsampb b5..b0 bb5..bb0 VDDA VSS |
| comparator | inp inn clk out VDDA VDDL VSS |
| adc_core | col adc_in top vcm en enb samp sampb tsamp tsampb b5..b0 bb5..bb0 cclk cmp VDDA VDDL VSS |
| lshift | in out outb VDDL VDDA VSS |
| pixel_site | sns col fb vbp rst cplb selb VDDA VSS |
| tile | sns00 sns01 sns10 sns11 col0 col1 fb0 fb1 vbp0 vbp1 rst0 rst1 cplb0 cplb1 selb0 selb1 VDDA VSS |
| load_rows6 | sns0..sns5 col vbp VDDA VSS |
| readout | col vbp adc_in top tsamp samp b5..b0 cclk col_en cmp vcm ibias VDDA VDDL VSS |
| column_macro | tsamp samp b5..b0 cclk col_en cmp vcm ibias VDDA VDDL VSS rst0..rst31 cplb0..cplb31 selb0..selb31 sns0..sns31 |
| column | rst_l cplb_l tsamp_l samp_l b5_l..b0_l cclk_l col_en_l fon_l sel0_l..sel7_l cmp plate0..plate31 ibias vcm VDDA VDDL VSS |

## Departures from the architecture, and why
- **The noise bench has a stretch row.** The specification sets no noise limit, and the architecture
  gives the noise bench no row; but signoff runs no bench that no row uses ("not run, as no row uses
  them"), and a [[goal]] with no bound does not make it run either. signoff/column.toml therefore holds
  read_noise_stretch (noise.noise_lsb at most 0.1 LSB, stretch = true: printed, gates nothing). Its bound
  is the project's aim, the read's noise well under the LSB, not a limit of the specification.
- **hold and follower_ac hold the comparator too.** The architecture's load for the follower is the
  column, the mux and the DAC; both decks instantiate adc_core, so the comparator sits on the top plate
  in its reset (cclk low) with a kit buffer's 2 fF on its output, as in the column. The mux's, DAC's and
  comparator's wire-load estimates are gone from their schematics and from column.spice: the
  extraction holds the wiring.
- **No wire-load estimate for the column line and vbp.** The architecture keeps estimates of the
  column's length on col and vbp in cells/column.spice. Every row of the column is now a drawn pixel
  site whose extraction holds its own 50 um segments of the col, fb and vbp buses, and the 32 sites
  stacked are the 1.6 mm line, so an estimate on top would count the line twice (it did: 240 fF more
  on the column line lengthened the follower's slew and lifted the held sense node past the droop
  row). The estimates of the shared rst and cplb lines (not drawn) and of adc_in stay.
- **follower has a port fb, its inverting input.** The architecture gives `in out vbp selb`. With the
  feedback wire inside the cell, no bench can open the loop of the real cell to show its phase margin.
  fb is a port of the pixel site too; the column ties it to col at every site (`xsK plateK col col
  vbp ...`), so the circuit is the same; follower_ac opens the loop there for AC only.
- **column's ports are the logic nets, not clk/start/rst_n.** The SAR control is behavioural in the
  benches (d_cosim), so the column subcircuit begins where the logic's outputs reach the kit buffers;
  benches/ctrl.inc holds the clock, reset, start, d_cosim and the bridges, shared by the column and
  mismatch decks. The hold and follower_ac decks drive the blocks directly.
- **24 load rows without row drivers.** Their pixel sites are held in reset and their followers powered
  down by tying rst, cplb and selb to VDDA, as their row drivers would with sel low: in the column, the
  macro's rows 8 to 31 (cells/column.spice); in the decks that load the column line without the macro
  (hold, follower_ac, noise, model_front), cells/load_rows.spice, six rows a block. Those 24 drivers' segments of the shared rst, cplb and
  fon lines and their inputs are kit-free capacitor estimates in cells/column.spice, 24 times what one
  extracted driver, unselected, carries at typ (rst 12.1, cplb 9.5, fon 10.2 fF); the 8 drivers that
  are simulated carry their own in their extraction.
- **rowdrv takes sel and selb.** rst_k and cplb_k are NOR forms on selb, selb_k = NAND(sel, fon) on sel;
  both come from the row's select shifter (out and outb), so no inverter is added in the row.
- **sardac's b5..b0 ports are unused inside the cell** (each tri-state driver needs only bb_i).
- **rshunt = 1 TOhm on every node** ([spice] options). Without it ngspice found no operating point of
  the whole column (powered-down followers' tail nodes and the DAC's top plate have no DC path). It
  adds 3.6 pA at most to any node, against 150 pA of the sense node's leakage budget.
- **The model's planted fault is aimed at model_agreement, not model_monotonic.** A slip that makes
  the model's code fall as Cf rises has to make adc_in rise with Cf or reverse the comparator where the
  input crosses a trial level. The comparator's inputs swapped give code 0 at every finger here, since
  every adc_in (0.59 to 1.59 V at typ) lies below the MSB's level (doc/failures.md, Model), and a DAC
  slip can't make a SAR code fall. The DAC slip that breaks the bits' superposition is a designer's
  slip that the agreement row catches; it costs the same model bench at each corner (743 s of the
  faults' 1,500 s in the CI run), which was what aiming it at the sweep was meant to keep small.

## Logic
rtl/sar_ctrl.sv runs the read, 8 cycles of clk (T = 250 ns), c0 to c7, the next read's c0 being c8:

| edge | outputs |
|---|---|
| c0 rise | start seen (idle, or at the end of a read); samp = tsamp = 1; rst = 0: sns floats |
| c0 fall | cplb = 0: the coupling plate goes to VDDA |
| c1 fall | tsamp = 0: the DAC's top plate opens, the sampling instant |
| c2 rise | samp = 0, MSB trial b = 100000; cplb = 1: the coupling plate falls while sns floats; fon = 0: the follower's tail is off, the column line floats |
| c2 fall | rst = 1: MN1 holds sns at VSS again |
| c2..c7 fall | cclk high until the next rise: the comparator decides |
| c3..c8 rise | the bit on trial is kept (cmp = 1: vin at or above the trial level) or dropped; the next set |
| c7 rise | fon = 1: the next row's follower powers up as that row's select rises (the reader moves sel on `next`), its input held at VSS by its reset |
| c8 rise | code = 63 - N and done high for one cycle; `next` was high during c6 |

rst returns half a cycle after cplb, never with it or before it: with rst first, MN1 would hold sns while
cpl falls by VDDA and Cs*VDDA would flow through the switch, pulling sns below VSS; with both at once,
MN1 is still turning on as cpl falls. With cplb first, sns floats while cpl falls and charge
conservation takes it back to about its level before coupling (-Qinj/(C0+Cf)); the column bench prints
the lowest level of the sense nodes as sns_min_v.
After rst_n low every output is at its idle level at once: rst = cplb = 1, samp = tsamp = 0, b = 0,
cclk = 0, code = 0, done = next = 0, fon = 1.
fon, the follower's power, is high whenever no read runs and in reset, so that the first read after
reset, and a read after a reset mid-read, find their follower on; in a read it is low from c2's rise to
c7's rise. It falls at c2's rise and not with tsamp at c1's fall: the sample is held once the top plate
has opened, and at c2's rise the DAC's bottom plates leave the column too, so nothing reads the column
line until c7; with both at c1's fall the order of the top plate's opening and the tail's turning off
would rest on a few ns of skew between two shifters. Each row driver makes its follower's gate line
selb_k = NAND(sel_k, fon), so the 24 unselected rows keep their followers off whatever fon does.
The sense node's lowest level over a read (sns_min_v) went from -42, -40 and -48 mV to -88, -81 and
-97 mV at typ, slow_cold and fast_hot with fon (CI runs of a0970df and c686f0d). In the column bench's
waveform at typ the node falls with the coupling plate at c2's rise, as before, then about 45 mV more
within 10 ns of that edge, where the follower's tail turns off, and stays there until the reset closes
at c2's fall; the extra dip is largest at 0 fF (-88 mV) and least at 60 fF (-37 mV), the order of the
sense node's capacitance. The likely path is the input pair's gate capacitance to its collapsing tail
node; no run with fon held high separated it. It falls after the sample is taken and moves no code, and
stays well above R14's bound of -0.3 V (near -0.4 V at 85 C the reset switch's drain junction would
conduct into the substrate under the neighbours). Between reads b holds the last result N until the next c0.
Code = 63 - N, `next` high in c6, cclk
from the kit gating cell sg13g2_lgcp_1 clocked by the inverted clk (sg13g2_inv_1), its enable from a
rising-edge flop, and ANDed with rst_n (sg13g2_and2_1): the cell's latch has no reset and holds its
enable while clk is low, so without the AND a reset during a decision left cclk high until clk's next
rise (doc/failures.md, Logic). rst_n is held low for at least one high half of clk, which clears the
latch before release; a shorter pulse inside one low half would let cclk finish that half. In the benches it runs in ngspice's d_cosim with Icarus (build/rtl/column_ctrl.vvp,
made by `make rtl`), wrapped with the outside world's row-select register (benches/column_ctrl.sv, bench
code). Its outputs leave through dac_bridges with 0.3 ns edges and 1 kOhm (a small flop's output
resistance) into kit buffers (sg13g2_buf_1, transistors) that drive the level shifters.

### The logic bench and the reset test
`signoff sim signoff/column.toml logic` (benches/logic.sh; `make logic`) compiles both from source with
Icarus into the run folder and prints `failures`, `unknown_outputs` and `cpu_s`.

The logic bench (benches/sar_ctrl_tb.sv) puts rtl/sar_ctrl.sv, with the kit's cells, inside the analog
part as model/column_model.sv gives it, at the typical corner's parameters (doc/model/typ.params): the
DAC samples adc_in(Cf), or a voltage driven directly, at tsamp's fall; at each rise of cclk the
comparator sets cmp = decide(vin, b) 40 ns later (its budget is 50 ns, inside the half cycle) and holds
it. A reference written from the edge table above runs beside it, and 60 ns after every edge of clk each
output is compared with it (samp, tsamp, rst, cplb, cclk, next, fon, done, b with each trial and kept bit
from the model's search, code). It also checks that each output moves only at an edge of clk or rst_n, that
cclk rises only at falls of clk and six times a read, that rst rises half a cycle after cplb, that a read
takes 8 rises of clk from c0 to done, that done is high for one cycle, that the code at done is the
model's (`code(Cf)`, or 63 - `n_search(vin)` for a driven input), and that rst_n low sets every output
idle at once. Its cases, 19 reads:
- start pulsed for one cycle: single reads at 0, 30 and 60 fF;
- start held high: eight reads back to back at 0, 10, ..., 60 and 30 fF;
- the code's ends with vin driven: 0 V (N = 0, code 63), VDDA (N = 63, code 0) and 1.5 and 62.5 LSB
  (codes 62 and 1); the bench fails if the model does not put 0 V and VDDA at the ends;
- start pulsed in c3 of a read, which must not start one;
- rst_n dropped in c4's low half while cclk is high, then a read at 40 fF; rst_n dropped in c1's high
  half (sns coupled, not yet sampled), then two reads back to back.

The reset test (benches/sar_ctrl_reset_tb.sv) holds rst_n low from time 0 (no falling edge) with clk
running from 0, and counts the output ports that are ever x or z at its sampling points (60 ns after
every edge of clk, 1 ns after every edge of rst_n) once reset is applied: once clk has risen and fallen
with rst_n low, since before that the flops wait for their first edge and the gating latch for clk's
first high half. cmp is x until the comparator's first decision (its latch has no reset), then a fixed-seed
sequence. After release it runs a read, reads back to back, start pulsed mid-read, rst_n dropped
mid-read with cclk high and released, rst_n dropped at a rise of clk, and a last read.

Results (`signoff sim signoff/column.toml logic`, 2026-12-23): with doc/model/typ.params from the model
bench's runs, failures = 0 and unknown_outputs = 0 (0.1 s of CPU); the planted fault
tests/faults/logic_code_lsb.patch (code = 63 - b at c8, b0 still on trial) gives failures = 250 on a
patched copy. Before those parameters existed, a stand-in file of plausible values in build/ gave 0 and
159. With fon (CI run of c686f0d): failures = 0 and unknown_outputs = 0; the planted fault
tests/faults/logic_fon_reset.patch (fon cleared at rst_n like the read's controls) gives failures = 8,
each a check that found fon low, and logic_code_lsb still 250.

### The flow
flow/flow.sh (`signoff sim signoff/column.toml flow`; `make flow`) takes sar_ctrl through the kit's
stock OpenROAD flow (OpenROAD-flow-scripts at $FLOW_HOME, platform ihp-sg13g2, flow/config.mk and
flow/constraint.sdc) in a work folder under build/ (WORK_HOME; the run folder under signoff), on 2
threads, up to the routed, filled and extracted block (no GDS). Then it times each corner with only its
own Liberty loaded, the routed netlist and its extracted parasitics (OpenRCX), and the SDC with its
derate, and prints slack_slow_ns and slack_fast_ns (the worse of setup and hold there), violations
(detailed routing's last count plus check_antennas' nets), power_uw and cpu_s.
Settings and why:
- clk 250 ns (4 MHz). start and rst_n arrive 50 ns after clk's rise (the reader's register); cmp 75 ns
  after clk's fall (the comparator's 50 ns decision and 25 ns for the wire and input buffer); every
  output but cclk is due 50 ns before the next rise (kit buffers and level shifters of at most 20 ns
  follow). cclk has no output delay: it is the gated clock.
- A 5 % derate (set_timing_derate -late 1.05, -early 0.95) in the SDC, so that the flow repairs
  against it and the corner timing reads it.
- CORNERS = slow fast with SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V, -40 C), and
  HOLD_SLACK_MARGIN 0.1 ns: the stock flow otherwise repairs only its one typical corner.
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 um: the Liberty's fanout limit of 8 binds the clock tree.
- Tracks on the cells' grid (flow/tracks.tcl: 0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
  global-routing adjustment of 0.3 (flow/fastroute.tcl).
- FILL_CELLS sg13g2_fill_1 and fill_2 without the decaps, placed before detailed routing (flow/fill.tcl).
- CORE_UTILIZATION 30 %, PLACE_DENSITY 0.6: about a hundred cells, placed loosely.
- power_uw is report_power at the typical Liberty (1.2 V, 25 C) on the routed, extracted block, with
  OpenSTA's default activity for the inputs and the clock at 4 MHz: the logic's share beside power_mw,
  which has no logic in it (R15).
The kit gating cell sg13g2_lgcp_1 is on the platform's don't-use list; that list only keeps synthesis
and the resizer from choosing it, and the instance of rtl/sar_ctrl.sv stays. The flow's `make lvs`
is not run (it fails as installed).

Result (flow/flow.sh on this commit, 2026-12-23): slack_slow_ns 0.423 and slack_fast_ns 0.176 (both
hold; setup 49.3 and 49.7 ns), violations 0 (routing 0, antenna 0), power_uw 13.2, 2110 um2 of core
at 35 %; 76 to 103 s of CPU a run. With fon, one output more (CI run of c686f0d): slack_slow_ns 0.428
and slack_fast_ns 0.181, violations 0, power_uw 14.8; 169 s of CPU (160 s in a run in this tree).

## Power figure
power_mw is the mean power from the VDDA and VDDL sources over the eight reads. It holds every
transistor of the column and the kit buffers; sar_ctrl itself is behavioural in d_cosim and draws
nothing there (its budget is 20 uW; it is not in the figure). The selected follower draws its 20 uA
tail only from c7's rise to c2's rise, 3 of a read's 8 cycles (fon, section Logic): its share of the
column's power falls from about 66 to about 25 uW.

## Sign-off configurations
signoff/column.toml holds the column's rows at the specification's three corners (the locked
signoff/column.limits.toml). signoff/tile.toml and signoff/adc.toml judge the drawn tile and ADC core
with their locked rows. signoff/column_macro.toml judges the column macro and array_seams (section "The column macro"), with
one row of its own (a budget of the architecture, unlocked). signoff/rowdrv.toml and signoff/colbias.toml judge the drawn row driver and
column bias, each with one row of its own (a budget of the architecture, unlocked) at the column's
three corners. signoff/lshift.toml judges the drawn level shifter at the supply and process pairings
that no corner of the column reaches: slow NMOS against fast PMOS (mos_sf) and both slow (mos_ss),
-40 C, VDDA 3.6 V with VDDL 1.08 V, besides typ. The shifter's sizes were chosen at both pairings
(doc/design_review.rst). Its bench lists iq_na in as_printed: at ss_cold_hi the shifter's static current
is a few 1e-5 nA of leakage, which signoff would otherwise take for a figure missing its unit's prefix.

## Figures: where each is defined
Each figure that a bench prints is defined here once; the code in measure/ computes it.

Reads in a column waveform (measure/reads.py): a read's c0 is samp's rise at the logic output; its
sampling instant is the first fall of tsamp at the DAC (VDDA/2) after c0; vsample is adc_in there; its
code is the six code bits (each against VDDL/2) at the middle of the done pulse that follows (the code
changes at done's rise); its cycles are the clock rises after c0 up to and including done's rise.
The waveform tables are ngspice wrdata files with a header of vector names and one scale column; a
missing file or vector, or a short, ragged or non-numeric table fails the figure (measure/waves.py).

column (benches/column.sp, eight back-to-back reads, Cf = 0, 10, ..., 60, 30 fF on rows 0 to 7):
- span_codes: code at 60 fF less code at 0 fF.
- min_step_codes: least code rise over the six 10 fF steps; min_step_lsb: least fall of vsample over
  them, in LSB = VDDA/64.
- read_cycles: most cycles of any read.
- power_mw: mean power from the VDDA and VDDL sources from the first c0 to the last done.
- conv_error_lsb: largest |code - (63 - floor(vsample / LSB))| (clipped to 0..63).
- law_error_codes: largest distance of the seven codes at 0 to 60 fF from the least-squares fit of
  code = a/(C0 + Cf) + b, C0, a and b free.
- sns_min_v: the lowest level of rows 0 to 7's sense nodes from the first c0 to the last done.
- code0 to code7, vsample0 to vsample7: each read's code and sampled voltage.

mismatch (benches/mismatch.sp, one read of a 30 fF pixel from the reset state): code, and vsample
beside it, so that a spread under one code still shows.

hold (benches/hold.sp, a pixel at Cf = 0 coupled and held 8T with its follower and the column load):
- droop_lsb: the largest |v(sns) - v(sns at 0.5T after cplb's fall)| over the next 8T, in LSB; a leak
  that turns back still counts.
- settle_ns: from cplb's fall until adc_in stays within 0.5 LSB of its value 4T after that fall.
- pixel_leak_na: mean current into the unselected pixel from its own supply and from the column line,
  from 1.4 to 2.4 us (no edges). tail_ua: the selected follower's supply current there.

follower_ac (benches/follower_ac.sp): loop gain T = -v(col)/v(fb) with the loop opened at fb;
dc_gain_db is |T| at the lowest frequency, gbw_mhz the first frequency where |T| falls through 1, and
pm_deg 180 deg plus T's phase there, unwrapped from 0 deg at low frequency.

adc_read (benches/adc_read.sp, signoff/adc.toml: the drawn adc_core alone, eight back-to-back
conversions; measure/adc_read.py): each read is found as the column's are; LSB = VDDA/64.
- conv_error_lsb: largest |code - (63 - floor(vsample / LSB))| (the locked row adc_conversion).
- thr_shift_mv: the decision threshold's shift, referred to the input: top_shift_mv + cmp_shift_mv,
  negative when the core decides 1 below the trial level. For each of the 48 decisions the table gives
  the top plate against vcm 1 ns before cclk's rise, y = top - vcm, and the trial code from the DAC's
  drive; att is fitted through the origin from the plate's steps between decisions; e = y - att*(trial*LSB
  - vsample) is what the plate carries besides the ideal (the top switch's charge, the comparator's kicks,
  weight errors, vsample's own kick); top_shift_mv is mean(e)/att (with its least and largest). The
  comparator's switching point t_c is bracketed from the (vcm - top, decision) pairs: the split that
  leaves the fewest decisions on the wrong side, halfway between its neighbours (cmp_lower_mv,
  cmp_upper_mv, cmp_wrong_side); cmp_shift_mv is t_c/att.
- sample_kick_mv: mean of vsample less adc_in 20 ns later: the top switch's opening pulls adc_in through
  the array and the source's 5 kOhm, and vsample holds part of that kick while the array's charge does
  not, so top_shift_mv carries it with its sign.
- code0..code7, vsample0..vsample7, ideal0..ideal7, att.

noise (benches/noise.sp, measure/noise.py; no row): the read's input-referred noise at adc_in, rms, an
estimate from small-signal runs (ngspice's devices are silent in transient and it has no periodic noise
analysis): noise_mv is the root sum of squares of five terms, noise_lsb the same in LSB:
- follower_mv: .noise of the selected follower at its sensing bias (0.49 VDDA) with its load (the 31
  other sites, colbias, adc_core with the mux on and the DAC sampling), 10 Hz to 10 GHz at adc_in, the
  shares of the sites and colbias (the sample folds the whole band onto itself);
- sense_ktc_mv: sqrt(kT/C0) of the sense node's reset opening, C0 from an AC probe at 0 fF, times the
  follower's gain;
- dac_ktc_mv: sqrt(kT/C_top) of the top plate's opening over att (C_top and att from AC probes with the
  top switch open);
- cmp_pair_mv: .noise of a copy of the comparator's input pair and tail at the start of its evaluation,
  integrated to 1/(2 t_int) (t_int from a transient of the comparator cell), over att;
- cmp_hold_mv: sqrt(kT/C_hold) of the comparator's hold capacitors (each side) as its input switches open
  at each decision, over att.
The mux's and DAC's switches are passive: their noise at adc_in (switches_adc_in_mv, printed apart) is
what the sampling network holds as kT/C, in dac_ktc_mv. The comparator's terms come from the comparator's
schematic cell and a copy of its pair (the extraction keeps no inner node by name for the transient that
t_int needs); the sizes of the copy follow cells/comparator.sch.

## The sense node while held (droop_lsb)
`signoff sim signoff/column.toml hold --corner fast_hot` on the schematic pixel (before the site was
drawn, commit 0d2de52) shows what moves the held sense node at fast_hot. In the first 125 ns after
cplb's fall sns rises by a further 70 mV beyond its coupled step (1.587 V to 1.657 V) while the column
line slews from 0.14 V to 1.65 V: the follower's input pair carries the rise of its tail and drain
nodes onto the floating gate through its gate-source and gate-drain capacitance. This is part of every
read (it sets the sampled level, and the sensing law absorbs it). After the reference point (0.5T after
cplb's fall) the last of that settling lifts sns by another 0.7 mV, to its highest at about 0.6 us; from
there the reset switch MN1 (subthreshold, 85 C) and its drain junction pull it down by 0.8 mV over the
remaining 1.85 us. The two moves are opposite, so the older figure abs(start - end) read 0.0034 LSB
there while the largest excursion is 0.016 LSB; droop_lsb is now the excursion.

On the extracted site (every one of the column's 32 rows) the column line's own load decides how much
of that lift comes after the reference point: the selected follower slews the line with its 20 uA tail,
and the lift lasts as long as the slew. Each site puts its col and fb wiring (9.8 fF, layout/tile.py
keeps the follower beside the column buses), its MP2 and MN2 drains and, for the 31 unselected rows,
MP2's gate on the line. With that, droop_lsb is 0.018 at typ, 0.017 at slow_cold and 0.017 at fast_hot,
and settle_ns 99 ns at typ (doc/failures.md, Layout, has the drawing that gave 0.268).

## The drawn site's devices
Magic extracts each gate region as a device of its own, and the column's benches simulate the
extracted site in all 32 rows, so each finger drawn is a PSP model evaluated 32 times at every step.
layout/tile.py draws a device as one finger wherever its matching allows, and the site extracts as 18
MOS (the schematic has 11):

| devices | drawn as | extracted |
|---|---|---|
| MN1, MP1, MN2 (pixel), MN3, MPG | one finger each | 5 |
| tail units MT1, MT2 20/1 | one PCell of two 20 um fingers round a shared tail strip, lying along x | 2 |
| input pair MP1, MP2 (6/0.5 each) | D A B A D in one row: A two 3 um pieces, B one PCell of two fingers round a shared drain, a dummy at each end | 6 |
| mirror MN1, MN2 (8/4 each) | two cross-coupled rows of 4/4 pieces (D B A over D A B); the rows' two dummies one 9.5 um finger across both rows | 5 |

The tail units are now the same single 20/1 finger as colbias's diode MD, which they mirror. The two
mirror rows share their dummy: one finger spans both rows and the 1.5 um between them, so each row's end
piece has the dummy's poly and Activ beside it over its whole width, as with two. Before this drawing
the site extracted as 26 MOS (tail units in four 5 um fingers, MPG in two, a dummy a mirror row); the
mismatch read at typ took 121 s of CPU with it against 97 s now, the two run side by side (the column
holds 1062 MOS now, of them 576 in its sites, against 1318).

## The drawn ADC core (adc_core)
layout/adc.py places three cells, by signal flow from the top, in the 50 um pitch (doc/adc.png; 50.00 x
97.16 um, rails included; it was 108 x 53 um, two pitches, before the column was drawn as one macro):
- adc_mux (layout/adc_cmp.py, a transmission gate): at the top left, mirrored. col comes down Metal3 at
  x = 40.8 from the top edge (the pixel sites' col bus) and runs left on Metal2 to it; its output,
  adc_in, drops onto the DAC's vin line at x = 1.4. en and enb go down through the strip on Metal4.
- adc_dac (layout/adc_dac.py): the driver strip on the left (x 0 to 17: seven slices, bit 5 lowest, the
  break-before-make logic above them), the array on the right (the units' MIM from x 20.6 to 47.0, the
  ring's Metal5 to 49.84). The 64 units (cap_cmim 1.8 x 1.8 um at a 3.3 um pitch) form the 8 x 8 core
  with a full ring of 36 dummies (both plates on VSS, drawn without the PCell: the MIM and its Vmim), each
  bit point-symmetric about the core's centre (bit 0 and the terminating unit beside it), as in section 9
  of the architecture. Every unit drops alike under its own MIM (Via4 2 x 2, a Metal4 pad, a Via3), and a
  VSS Metal4 shield lies under every gap between plates; the bits join below the shield, on one Metal3
  track a row (one a bit in the two mixed rows), then on one Metal2 line a bit under the left dummies,
  which also meets the bit's slice. The top plate is one TopMetal1 sheet over the core that runs 0.9 um
  past it on every side, so that an edge unit sees the plate over its outer Metal5 and the gap as an
  inner unit sees it over its neighbour; a VSS TopMetal1 band lies along the ring's outer side, 1.64 um
  from the sheet. The top plate leaves at the bottom, on TopMetal2 from the sheet over column 7 down to
  Metal3 below the ring, where the top-plate switch (a transmission gate whose gate lines leave away from
  top's side) meets it; vcm runs 2 um to the left of top, with VSS lines beside both. VDDA and VSS Metal4
  straps cross the full width at the DAC's lower edge, between the DAC and the comparator.
- adc_cmp (layout/adc_cmp.py): the comparator, drawn about its axis as before (the input gates, the hold
  capacitors, the tail, the input pair D A B | B A D with a dummy at each end, the NMOS latch, the PMOS
  latch and resets mirrored; the clock chain, switch control, SR latch and output inverter), turned a
  quarter turn clockwise, in x 16.7 to 49.7 and y 0 to 34.7: its inn lies on top's line and its inp on
  vcm's. The isolation gates' lines leave into the channels on either side of the inputs' (swon into C0,
  swonb into C2) and join on mirrored Metal3 columns, so that neither runs beside the inputs.
Every control (en, enb, samp, sampb, tsamp, tsampb, bb5..bb0, the unused b5..b0 stubs, cclk, cmp, vcm,
VDDL) runs straight down to the bottom edge in the 17 um left of the comparator, on Metal3 (cclk and cmp
on Metal2), 0.6 um apart at the closest.

The extraction (capacitance only, Magic, typ style; `make dac_coupling`, measure/dac_coupling.py): the
top plate couples to each bit's bottom-plate wiring besides its units 0.3157 to 0.3162 fF a unit for
bits 5 to 0 (0.316 fF for the terminating unit), a spread of 0.15 % and an MSB weight error of +0.0013
LSB (the earlier drawing: 0.36 to 0.46 fF a unit, the MSB 0.1 LSB light, doc/failures.md); to swon and
swonb 0.11 and 0.10 fF (0.27 and 0.46 before), to tsamp and tsampb 0.06 and 0.08 fF. The core extracts
as the same devices as before (100 MOS, 102 MIM, the 36 dummies among them shorted, which LVS drops) and
530 wiring capacitors. signoff/adc.toml: DRC zero errors, LVS match (162 devices and 27 ports), and
adc_read on the extraction (row adc_conversion).

Each deck that used the mux, the DAC or the comparator instantiates adc_core, driving col and probing
adc_in and top through its ports: the column and mismatch reads (cells/column.spice), hold,
follower_ac, noise, and the model's model_front, model_dac and model_cmp.

## The drawn periphery (rowdrv, lshift, colbias)
Each is one cell drawn by a short script with IHP's PCells, every device one finger (Magic extracts each
finger as a device, and the column simulates 8 row drivers and 21 shifters), each with its own
configuration of kind analog whose one row is the architecture's budget for that block (unlocked):
DRC zero errors, an LVS match and the row on the extraction. doc/periphery.png shows the three side by
side (rowdrv, lshift, colbias). Figures below are from `signoff run` of each configuration on the
working tree while drawing (2026-12-23); the CI run's are in the README.

- rowdrv (layout/rowdrv.py), 10.0 x 50.0 um, one row pitch, its right edge abutting a pixel site's left
  edge: the rails (VDDA y 0.6..1.2, VSS y 1.8..2.4, Metal2) run across it, and selb_k, rst_k and cplb_k
  leave its right edge on the site's own selb, rst and cplb tracks (y 3.6..4.0, 5.2..5.6, 6.8..7.2);
  sel and selb enter on the left edge. Four rows of four devices (NMOS rows with their terminals down to
  their channels, PMOS rows up, one NWell) fill y 12..26; the shared rst, fon and cplb lines and VDDA
  and VSS run the full height on Metal3, two tracks apart (side by side, rst and fon coupled 4.2 fF a
  row, 134 fF over 32 rows; now 1.0 fF), so that a strip of drivers stacked in y joins them. selb_k =
  NAND(sel, fon): MC1 (sel, 1/0.45) at the output and MC2 (fon, 0.5/0.45) in series, MC3 (sel, 1/0.4)
  and MC4 (fon, 0.5/0.4) in parallel, fon's gates small since 32 rows hang on its line. Extracted: 16 MOS,
  91 capacitors. signoff/rowdrv.toml, row rowdrv_edge (benches/rowdrv_tb.sp: the five inputs through
  1 kOhm with 2 ns edges, sixteen states, one extracted pixel site as the row's load): slowest 10-90 %
  edge 0.91, 0.97 and 0.90 ns at typ, slow_cold and fast_hot (selb_k rising as fon falls), every state's
  outputs right.
- lshift (layout/lshift.py), 23.3 x 7.71 um: rails on Metal1 from edge to edge (VSS y 0..0.6, VDDA
  y 6.16..6.76, VDDL y 7.11..7.71), so that copies abut in x; `in` on the bottom edge, out and outb on the
  top edge (Metal2). The NMOS row (MI1 upright; MN1, MN2, MO1, MO3 lying along x, with local substrate
  ties), a channel of four Metal2 tracks, then the PMOS row: MI2 in its own NWell on VDDL, MP1, MP2, MO2,
  MO4 in the VDDA well, 1.8 um apart; both wells 0.9 um from the side edges. Copies stacked in y must be
  mirrored (VDDL at the top edge, VSS at the bottom). The six devices that were two fingers are one now:
  the worst fall flip moved from 2.90 to 3.18 ns on the schematic (each 4 um drain no longer shared), and
  3.35 ns extracted. Extracted: 10 MOS (14 as Magic would have extracted the two-finger schematic), 31
  capacitors, 18.2 fF of wiring. signoff/lshift.toml (now kind analog, the same corners and rows): rise
  flip 2.09 to 2.38 ns, fall flip 2.68 to 3.35 ns, static current at most 0.0014 nA.
- colbias (layout/colbias.py), 49.2 x 28.6 um: C1 (one cap_cmim 25.8 x 25.8 um, under MIM.g's largest
  area) at the left, its TopMetal1 plate vbp and its Metal5 plate VDDA, a shield over MD and MR under it:
  MD one 20 um finger along x, as the site's tail units that it mirrors lie, MR beyond its right end,
  in one NWell in an n-tap ring; R1 (rppd) upright to the right of C1 in a p-tap ring. The column buses
  run the full height at the pixel site's x (vbp Metal3 x 47.6..47.9, VDDA Metal3 x 48.5..49.3, VSS
  Metal4 over them), so that placed at x = 0 below the sites they continue; x 40.0..42.5 is free of
  Metal3 for col and fb on their way to the ADC core. Extracted: 4 devices, 14 capacitors, 41.6 fF of
  wiring. signoff/colbias.toml, row colbias_ratio (benches/colbias_tb.sp: the tail of the extracted
  pixel site's follower over ibias 10 uA): 1.988, 1.978 and 1.998 at typ, slow_cold and fast_hot.

## The column macro (column_macro, readout, array_seams)
The column is one macro on the 50 um pitch, so that columns abut for a column-parallel array with the row
drivers once at its edge. Sizes are read from the GDS (`make layout` prints them): adc_core 50.00 x
97.16 um, readout 50.00 x 193.11 um, column_macro 50.00 x 1793.11 um, array_seams 110.00 x 293.11 um.

readout (layout/readout.py; cells/readout.spice), from its top edge down: colbias, its vbp, VDDA and VSS
buses continuing the sites'; the sites' col and fb (Metal3) pass through its free lane and join just
below it (unity gain), then run straight down into adc_core's col at x 40.8. A top channel (3.6 um)
brings colbias's VSS (Metal4), ibias (a Metal2 jog) and VDDA to three Metal5 trunks at the left. adc_core
is as wide as the readout; its pins are read from its labels. The trunks cross it where it has no Metal5
(left of its DAC), VSS and VDDA dropping onto its Metal4 straps, which reach both side edges and so join
abutted columns. A channel (5.4 um) below it gives one Metal2 track to each net whose core pin is not
above its run down; the trunks turn right on Metal5 onto the shifters' VDDA (Metal3) and VSS (Metal4)
trunks at x 47.3 to 49.3, ibias onto a Metal3 run of its own to the bottom edge. Lowest, five rows of two
level shifters (col_en and cclk lowest, then tsamp and samp, b0 and b1, b2 and b3, b4 and b5), their
Metal1 rails (VSS, VDDA, VDDL) from edge to edge (the readout-to-readout seam), a via stack from each
trunk onto every rail, VDDL's Metal3 run between the two shifters of a row. Each output jogs on Metal2
above its row to a Metal3 riser of its own, each input below its row to a Metal3 run down to the bottom
edge. Every VDDL-level pin, vcm, ibias and the supplies are on the bottom edge.

column_macro (layout/column.py; cells/column_macro.spice): the 32 pixel sites, unchanged, abutted above
the readout, row 0 lowest. The sites' Metal2 row lines (rst, cplb, selb) and rails already cross the
whole pitch; the macro labels them on both side edges (rstk, cplbk, selbk, VDDA, VSS) and each sense
plate on its TopMetal2 (snsk, the finger's side). col, adc_in, top and tsamp_h are labelled inside for
the benches' probes, and the LEF rule takes their port away again. The hand netlist repeats the
readout's instances at its own level, so that these nets keep their names in the flat extraction. Its
ports begin with the bottom edge's pins and the supplies (doc/failures.md, Column macro: an ngspice
trap). The abstract is Magic's `lef write` of the GDS (`make lef`, build/lef/column_macro.lef, never
committed): CLASS BLOCK, a PIN a port on its metal, one obstruction a layer. The datasheet's macro
section gives the pin table and the area by part (doc/macro_sheet.py from the LEF and the GDS).

array_seams (layout/column.py, the same code; cells/array_seams.spice): two columns of two sites on their
readouts, side by side, with a row driver at the left of each row. Each net is labelled once, so that a
seam that does not join leaves a piece that LVS counts: driver to site (the driver's outputs on its
row's pins), site to site in x and y, site to readout, readout to readout (VDDL joins the two columns
only through the shifters' rails, which is where the planted fault vddl_rail_short_of_edge breaks it).

cells/column.spice instantiates column_macro (xmac) with, around it, what stays outside a column in an
array: the kit buffers at the logic's outputs, the row-side shifters (rst, cplb, fon, sel0..sel7), the
row drivers of the eight active rows, the other 24 rows' lines at their idle levels (rst, cplb and selb
at VDDA: the sense node and coupling plate at VSS, the follower off) and the line estimates of the shared
rst, cplb and fon. signoff/column.toml keys the leaves only; the probes moved to xcol.xmac.*.

signoff/column_macro.toml: DRC, LVS, pex and the lef check of column_macro; DRC, LVS and pex of
array_seams; rowdrv and lshift as drawn for the bench; the row macro_read_conv_error on
benches/macro_read.sp: two reads of the flat extracted macro, a 0 fF pixel on row 0 and a 60 fF pixel
on row 31 (the far end of the column line), each code against v(adc_in) at its sampling instant (tsamp_h's
fall through VDDA/2, with the same functions as adc_read, measure/reads.py), so that a slip between the
shifters and the DAC that the hand netlist repeats still shows (b1's and b2's shifters swapped in a
scratch copy: read 1 gave 50 against an ideal 52, conv_error 2 LSB, on the hierarchical netlist at typ).
The two rows' lines come from rowdrv cells driven through the row-side shifters (sel1 of the logic's
select register drives row 31's driver); the other 30 rows' lines are held at VDDA through 4.3 kOhm each,
rowdrv's idle output PMOS (1/0.4 um) as extracted at typ (a 1 uA pull: 4.28 kOhm at typ, 5.36 at
slow_cold, 3.61 at fast_hot; the typ value at every corner), each of those rows with a 30 fF finger as
the column bench's load rows; the shifters' inputs come from the SAR control in d_cosim through VDDL
bridges (benches/ctrl_logic.inc, shared with ctrl.inc).

## Crossings
benches/crossings.toml, outside signoff/ (CI runs every configuration there), holds the leaf cells'
shortest benches at the crossings of the specification's ranges: ss, -40 C, VDDA 3.0 V, VDDL 1.08 V with
wcs passives; ff, 85 C at 3.0 V and 1.08 V with bcs passives; ss MOS with bcs passives and ff MOS with wcs
passives at 27 C, 3.3 V; sf and fs at 27 C, 3.3 V; typ beside them. Its rows are the blocks' budgets on
their benches' figures, a few read through a choice: the DAC's DNL plus kickback (0.15 LSB) is split in
halves, DNL on sardac_tb and the top plate's excursion at the decision on comparator_tb; the follower's
input range is its tail current at 0.58 VDDA within 10 % of that at 0.3 VDDA; the follower's tail and
colbias's ratio are held within 10 % of 20 uA and 2; rowdrv's delays are held to the 10 ns of its
edges; the comparator's static current to the shifter's 10 nA; offsets are sigmas of 20 seeded samples
at every corner. colmux_tran_tb has no budget and is not run. `make crossings` runs it and
writes doc/crossings.md (doc/crossings.py, whatever the verdict; the target exits with signoff's status).

## Crosstalk from the same-row neighbour
`make crosstalk` reads pixel 00 of the extracted tile at 0 fF twice, its same-row neighbour 01 at 0 fF
and then at 60 fF (benches/crosstalk.sp). The two plates face each other over 40 um, 10 um apart,
beyond the extractor's 8 um reach, so the bench adds their coupling as an estimate from the geometry:
0.76 fF, the upper end of 0.44 to 0.76 fF for two facing 40 um TopMetal2 edges 3 um thick (sidewall
about 0.41 fF, the rest fringe from the plates' faces). Result on the drawn site of commit 70b0ca5
(`make crosstalk`, 2026-12-22, extracted tile plus the estimate): the 0 fF pixel's sense node moves by
-0.410 LSB at typ and -0.416 LSB at fast_hot when its neighbour goes from 0 to 60 fF (its column line
-0.407 and -0.413 LSB), under the 0.5 LSB that would call for a remedy. Almost all of it is the
estimate: with ccx set to 1 aF the same bench read -0.001 LSB at typ (a trial run of the deck, not
kept); 0.76 fF of a 35 fF node, times the neighbour's 0.3 VDDA smaller step, gives the rest. What would cut it: a
grounded TopMetal2 guard strip in the 10 um gap between plates of a row (it would take most of the
0.76 fF, and add roughly 1 to 1.5 fF of sidewall and fringe to each plate's Cp, 4 um away over
40 um), or a wider gap with a smaller plate (less signal).

## The real-number model (model/column_model.sv)
A SystemVerilog package, column_model_pkg, whose functions are the read's equations at one corner:

    V(Cf)            = (VDDA*Cs - Qinj) / (Cf + Cs + Cp)          sense node at the sampling instant
    adc_in           = fol_gain*V + fol_off                         what the DAC samples (follower, mux)
    vtop - vcm       = dac_att*(VDDA*sum(b_i*w_i) - adc_in)         top plate during trial b
    cmp              = [cmp_sign*((vcm - vtop) - cmp_off) >= 0]     comparator: inp = vcm, inn = top
    N                = SAR search, MSB first, bit kept when cmp = 1 (as rtl/sar_ctrl.sv)
    code             = 63 - N

The DAC's sign and dummy follow cells/sardac.sch and cells/column.spice: all 64 units, the dummy too,
sample adc_in on their bottom plates with the top plate at vcm, and on a trial bit i's units go to
VDDA*b_i and the dummy to VSS; so w_i is bit i's share of all 64 units (1/2 ... 1/64 when matched) and
dac_att is the units' share of the top plate's whole capacitance. cmp = 1 means the input is at or
above the trial level. load(path) reads `name value` lines and stops the run on a missing, unknown,
repeated or garbled line; every function stops the run if no file was loaded. There are no defaults.

The model bench (`signoff sim signoff/column.toml model --corner C`, measure/model.py) fits the
parameters at the corner from the blocks' own decks, each simulated through signoff's header and
netlist (the pixel site and adc_core extracted, the rest schematic), each in a folder of its own under
SIGNOFF_DIR with the logic's file linked there under a lower-case name (ngspice lowers the case of
d_cosim's sim_args), and writes them to model.params:
- cs_ff: benches/model_plate.sp, two pixel sites with their followers powered down (no settling lift),
  rst then cplb falling 0.5T apart; the sense node's coupling step is VDDA*Cs/(Cf + C0') at Cf = 0 and
  60 fF, which gives Cs and C0' (printed as c0_off_ff).
- cp_ff, qinj_fc, fol_gain, fol_off_v: benches/model_front.sp, row 0's site read as in c0 and c1 of a read
  (the controls from VDDL through the column's shifters, the shared line estimates and the row driver;
  the 31 other sites on the line, the bias, the mux and the DAC sampling, the comparator in reset) at
  Cf = 0, 30 and 60 fF. The sense node and adc_in are read at tsamp's fall at the DAC, the sampling
  instant, so the follower's lift of the floating sense node (section "The sense node while held") is
  in them. 1/V against Cf, least squares, gives C0 = Cs + Cp (c0_ff) and VDDA*Cs - Qinj; Cp = C0 - Cs.
  adc_in against V, least squares, gives the follower's gain and offset. Qinj is thus all the charge
  that the read leaves on the node besides VDDA*Cs: the reset switch's injection less the lift.
- dac_w5..dac_w0, dac_att: benches/model_dac.sp, the DAC with the comparator on its top plate (in
  reset), col from a source through the mux, vin being adc_in: b = 0 after sampling 0.4 VDDA and
  0.2 VDDA gives dac_att; each bit alone after the first gives dac_att*VDDA*w_i; the top plate at b = 0
  less -dac_att*vin is the shift left by the sampling switch (dac_shift_mv, printed).
- cmp_sign: benches/model_cmp.sp, adc_core with its DAC left sampling and its top plate floating, so
  that the plate follows a slow ramp on col by att: inp - inn (vcm - top) passes zero at about 1 mV a
  decision. cmp_sign is +1 when out is high at the ramp's top; the decision dithers over a few mV near
  its flip (cmp_band_mv), whose middle is printed as cmp_own_off_mv.
- cmp_off_v: the ADC's decision threshold, from eight conversions of the drawn core near code edges
  (benches/adc_read.sp with its levels set to LADDER in measure/model.py: four inputs 1 to 7 mV below an
  edge and four 1 to 7 mV above, over 11 to 32 LSB). Each decision of each conversion (the trial and
  the decision follow from the code) says on which side of vsample - level(trial) the threshold lies,
  level being VDDA*sum(b_i*w_i) of the fitted weights; the threshold is the middle of the band between
  the largest margin decided 0 and the least decided 1 (adc_thr_mv, and the band adc_thr_band_mv,
  negative where the decisions overlap). cmp_off_v = dac_att times it, which the model's comparator
  takes: one figure for all that moves a decision (the top switch's charge, the comparator's offset and
  kicks, vsample's kick), fitted on the levels that the model itself uses.
- dac_dnl_lsb, dac_inl_lsb: the DAC's largest |DNL| and |INL| over its 64 levels from the fitted
  weights (end-point LSB): the full linearity record, which CI can't afford on transistors.

It then compiles the model with model/model_sweep_tb.sv into the run folder, sweeps 0 to 60 fF in
1 fF steps (model_sweep.dat), and reads the whole column on transistors at 0, 30 and 60 fF
(benches/model_read.sp: the read of benches/read_one.inc, from the reset state, as the mismatch deck
reads it; tables read_cf0.dat, read_cf30.dat, read_cf60.dat). code_decreases counts the sweep's steps
where the code falls; agree_codes is the largest |model code - transistor code| of the three. The
simulations run three at a time. doc/model/CORNER.params and doc/model/params.md hold each corner's
parameters, copied from a named run by doc/model_params.py.

Beside the two judged figures the bench prints code_model_CF and code_tran_CF (CF = 0, 30, 60), every
fitted parameter under its name in the file, vsns_CF and vadc_CF (the front deck's sense node and
adc_in at the sampling instant, V), front_fit_res_mv and fol_fit_res_mv (the largest residuals of the
two least-squares fits), c0_ff, c0_off_ff, cmp_own_off_mv, cmp_band_mv, dac_shift_mv, adc_thr_mv,
adc_thr_band_mv, dac_dnl_lsb, dac_inl_lsb and cpu_s (the CPU seconds of every ngspice, iverilog and vvp it
ran).

Results in the CI run of a0970df (doc/runs.md; model against transistors, the pixel site and the ADC
core extracted): code_decreases 0 at every corner; the model and the transistors both read 33, 47, 52 at
0, 30, 60 fF at typ, 31, 46, 51 at slow_cold and 34, 48, 53 at fast_hot (agree_codes 0 at every corner,
against 1; in the run of 9bae9ee, with the ADC schematic and its threshold from a ramp, slow_cold read 45
against the model's 46 at 30 fF). The threshold from conversions: adc_thr_mv -3.7, -2.6 and -5.6 mV at
typ, slow_cold and fast_hot, each within a band of 1.5 to 2.1 mV; dac_att 0.884, 0.888 and 0.879; the
DAC's largest DNL from the fitted weights 0.18, 0.16 and 0.20 LSB, INL 0.10, 0.08 and 0.11 LSB (bit 5's
weight 0.4989 to 0.4992 of the 64 units, doc/failures.md, ADC core). The bench took 236 to 241 s of CPU a
corner. The fitted parameters are doc/model/params.md.

The model's planted fault, tests/faults/dac_bit3_slice_on_bit4.patch (the [[fault]]
dac_bit3_slice_on_bit4 of signoff/column.toml), puts bit 3's switch slice (sampling gate and driver) on
bit 4's plates, in the schematic and in the drawing alike (the slice's track runs on to bit 4's bus
line), so that LVS still matches and the extraction carries the slip. A DAC slip can't make a SAR code
fall as its input rises (the search gives a code that never falls for any positive weights), so it is
aimed at model_agreement: with two slices fighting on bit 4's plates and bit 3's units left with no
switch, the bits no longer add, and weights taken one bit at a time mispredict the conversion. In a
`signoff sim` of the model bench at typ on a patched copy (2026-12-23, commit 8083fe7's drawing) the fit
gave dac_w4 0.085 and dac_w3 0.018 (0.251 and 0.126 clean), the model read codes 32, 37 and 52 at 0, 30
and 60 fF against the transistors' 32, 40 and 43: agree_codes 9, where the row allows 1. The comparator's
inputs swapped would not be caught (doc/failures.md, Model).
