# bidplatesense: readout column of a capacitive fingerprint sensor (IHP SG13G2)

Product IP: one readout column of a 500 dpi capacitive fingerprint sensor in IHP SG13G2, on sg13_hv
devices at 3.3 V (VDDA, 3.0 to 3.6 V) with its control logic on sg13g2_stdcell at 1.2 V (VDDL, 1.08 to
1.32 V), -40 to 85 C. It turns 0 to 60 fF of finger capacitance into a 6-bit untrimmed code that rises
with the finger capacitance, one pixel every 8 cycles of a 4 MHz clock (500 kpixel/s). VDDL must come up
before or with VDDA, and go down after it. While VDDA is up and VDDL is not, every level shifter
conducts from VDDA to VSS.

The sensing technique is charge redistribution on a stacked plate pair: the sense plate is precharged
to ground with its coupling plate grounded, then the coupling plate is driven to VDDA, and the sense
node settles to VDDA*Cs/(Cf+Cs+Cp). Cs is a cap_cmim between the plates; the sense node's parasitic Cp
attenuates the signal and is not cancelled. A power-gated PMOS-input follower, a transmission-gate
column mux and a 6-bit bottom-plate-sampling SAR ADC (cap_cmim DAC, StrongARM comparator) make the code.

```
                 VDDA (sg13_hv)                                                          VDDL (1.2 V)
finger Cf                                                                               +-----------+
  ||---+ sns --[MN1]-- VSS        row k (x32)                                           | sar_ctrl  |-> code[5:0]
       |         ^ rst_k                                                                | (SV, kit  |-> done, next
       Cs (cap_cmim)                          col   +---------+ adc_in +--------+ top +---+ cells)  |
       |         cpl <-[MP1/MN2]<- cplb_k     +-----| colmux  |--------| sardac |-----|cmp|--> cmp  |
       +--> follower (5T, PMOS in, gated) ----+     +---------+        | 6b BPS | vcm>|   |         |
            tail from vbp, gate selb_k        |  colbias: ibias -> vbp +--------+     +---+         |
  rowdrv_k: rst_k = rst OR !sel_k, cplb_k = cplb OR !sel_k,   ^ samp tsamp b[5:0]   ^ cclk +--------+
            selb_k = NAND(sel_k, fon): the follower on from c7 to c2 of its read only
  level shifters (VDDL -> VDDA): rst cplb fon tsamp samp b[5:0] cclk col_en sel[7:0] <- sar_ctrl and pins

  column_macro, 50 x 1793 um (one column of the array, drawn; columns abut side by side):
  +--------------------------------------------------+  rst_k, cplb_k, selb_k and the rails of each row
  | 32 pixel sites, 50 x 50 um each (row 31 at top)   |  cross it on Metal2 and reach both side edges;
  |   ...                                            |  sns_k is row k's TopMetal2 plate
  | readout, 50 x 193 um: colbias; adc_core (colmux, |
  |   sardac, comparator); the column's ten shifters |  outside it: the row drivers and the row-side
  +--------------------------------------------------+  shifters (rst cplb fon sel), at the array's edge
    bottom edge: tsamp samp b[5:0] cclk col_en (VDDL in), cmp (VDDL out), vcm, ibias, VDDA, VDDL, VSS
```

## Results

Copied from signoff's spec/table.md of `.ci/run` on a clean clone of commit 3a444bb
(2026-12-23, 33 min 3 s on eight cores with nothing else running, 12,111 s of simulation CPU, over the
9,000 s budget: signoff/pending, cpu-budget; doc/runs.md): build/signoff/column/spec/table.md and those of
tile, adc, rowdrv, colbias, lshift and column_macro. All seven configurations ended SIGNOFF PASS, and the
seven planted faults were caught. "Where" is the corner that gave the worst value. doc/datasheet.md gives every row at each corner, from the same run.

The column (signoff/column.toml). What each row simulated:
- transistor rows (span, steps, cycles, sigma, leakage, droop, power, conversion, sensing law, phase
  margin, the stretch rows): every analog block as extracted from its drawing (Magic, capacitance
  only): the pixel site and its follower in every row (layout/tile.py), the ADC core with the mux, DAC
  and comparator (layout/adc.py), the row drivers, the level shifters and the column bias
  (layout/rowdrv.py, lshift.py, colbias.py); the kit's buffers at the logic's outputs are the kit's
  cells, which signoff's status words call "on the schematic" (rows whose decks hold no kit cell read
  "met");
- model rows (code decreases, model against transistors): the real-number model (model/column_model.sv)
  with parameters fitted at each corner from block decks on the same netlists (the ADC's threshold from
  eight conversions of the drawn core near code edges), against three whole-column transistor reads on
  them;
- logic rows (the SAR control's bench, unknown outputs after reset): rtl/sar_ctrl.sv with the kit's cells
  in Icarus, around the model at typical; the bench's reference holds fon's edges;
- flow rows (slacks, routing violations): sar_ctrl routed by the kit's stock OpenROAD flow, timed at its
  slow and fast Liberty corners with a 5 % derate ("typ" in Where is signoff's name for a run at no corner);
- the noise row: a stretch row (printed, gates nothing) of the project's own, since the specification
  sets no noise limit; its figure is an estimate from .noise and kT/C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code span between 0 and 60 fF, whole column | at least 16 | 19 | codes | fast_hot | 19 | 20 | met on the schematic |
| Least code rise over each 10 fF step from 0 to 60 fF | at least 1 | 1 | codes | typ | 1 | 1 | met on the schematic |
| Clock cycles from the start of a pixel read to its valid code | at most 8 | 8 | cycles | typ | 8 | 8 | met on the schematic |
| Code sigma at 30 fF over pixel, buffer and comparator mismatch | at most 1 | 0.51299 | LSB | typ, sigma of 20 samples | 0.22361 | 0.51299 | met on the schematic |
| Leakage of an unselected pixel, from its supply and the column line (worst at fast, 3.6 V, 85 C) | at most 5 | 0.47273 | nA | fast_hot | 0.14696 | 0.47273 | met |
| Sense-node droop over one read, 8 cycles held after coupling (worst at fast, 3.6 V, 85 C) | at most 0.25 | 0.027222 | LSB | typ | 0.024822 | 0.027222 | met |
| Active power from both supplies at 500 kpixel/s | at most 0.4 | 0.088152 | mW | typ | 0.088152 | 0.088152 | met on the schematic |
| Code decreases in a 1 fF sweep from 0 to 60 fF (model) | at most 0 | 0 | steps | typ | 0 | 0 | met |
| Stretch: code span of 20 codes | at least 20 | 19 | codes | fast_hot | 19 | 20 | missed on the schematic (stretch) |
| Stretch: follower settles to 0.5 LSB within one clock cycle | at most 250 | 108.31 | ns | typ | 106.87 | 108.31 | met (stretch) |
| Each read's code against the voltage that the DAC sampled | at most 1 | 1 | LSB | typ | 0 | 1 | met on the schematic |
| Codes at 0 to 60 fF against a fit of the charge-redistribution law | at most 1 | 0.26619 | codes | typ | 0.26619 | 0.26619 | met on the schematic |
| Follower phase margin with its column and DAC load | at least 60 | 86.052 | deg | fast_hot | 86.052 | 89.804 | met |
| Model against transistors at 0, 30 and 60 fF | at most 1 | 1 | codes | slow_cold | 0 | 1 | met |
| Self-checking bench of the SAR control around the model | at most 0 | 0 | failures | typ | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | typ | 0 | 0 | met |
| Worst setup and hold slack at the slow corner | at least 0 | 0.4276 | ns | typ | 0.4276 | 0.4276 | met |
| Worst setup and hold slack at the fast corner | at least 0 | 0.1805 | ns | typ | 0.1805 | 0.1805 | met |
| Routing violations of the SAR control | at most 0 | 0 | violations | typ | 0 | 0 | met |
| Stretch (the project's aim; the specification sets no noise limit): the read's input-referred noise, rms, an estimate from .noise and kT/C | at most 0.1 | 0.022184 | LSB | fast_hot | 0.018657 | 0.022184 | met on the schematic (stretch) |

The drawn 2x2 tile (signoff/tile.toml; extracted; DRC zero errors and LVS match for pixel_site and tile;
the planted layout fault caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense node at 0 fF after coupling, as a share of VDDA: the pixels of one row of the extracted tile read through their followers, the other row held in reset | at most 0.53 | 0.51314 | VDDA | slow_cold | 0.46607 | 0.51314 | met |

The drawn ADC core (signoff/adc.toml; extracted; DRC zero errors and LVS match for adc_core; the planted
layout fault, the comparator's x2 track drawn on to the cell's edge, caught at 3 LSB at every corner):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Each conversion's code against the voltage that the drawn ADC core sampled, over the column's input range, the core alone | at most 1 | 0 | LSB | typ | 0 | 0 | met |

The drawn row driver (signoff/rowdrv.toml; extracted, with one extracted pixel site as its row's load;
DRC zero errors and LVS match for rowdrv and pixel_site; its row is the architecture's budget):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rowdrv: slowest 10-90 % edge of rst_k, cplb_k and selb_k into one row's load | at most 10 | 0.96952 | ns | slow_cold | 0.89525 | 0.96952 | met |

The drawn column bias (signoff/colbias.toml; extracted, the tail being the extracted pixel site's
follower; DRC zero errors and LVS match for colbias and pixel_site; its row is the architecture's budget):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| colbias: a follower's tail current over ibias, 2 within 10 % | at least 1.8, at most 2.2 | 1.9775 | x ibias | slow_cold | 1.9775 | 1.9982 | met |

The drawn level shifter at its supply pairings (signoff/lshift.toml; extracted; DRC zero errors and LVS
match for lshift; corners typ, sf_cold_hi and ss_cold_hi; its rows are the architecture's budgets):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs past VDDA/2 after the input rises past VDDL/2, 0.3 pF on each, extracted shifter | at most 20 | 2.3796 | ns | ss_cold_hi | 2.0919 | 2.3796 | met |
| Both outputs past VDDA/2 after the input falls past VDDL/2, 0.3 pF on each, extracted shifter | at most 20 | 3.3503 | ns | ss_cold_hi | 2.6807 | 3.3503 | met |
| Static current from VDDA and VDDL in either state (a shifter that never fully flips draws current) | at most 10 | 0.0014352 | nA | typ | 2.8615e-05 | 0.0014352 | met |

The column macro (signoff/column_macro.toml; 32 pixel sites on the readout, 50.00 x 1793.11 um, read as
extracted from its drawing; DRC zero errors and LVS match for column_macro and array_seams, its LEF
judged by the lef check; the planted slip at the readout-to-readout seam caught by array_seams' LVS; its
row is the architecture's budget):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The drawn column macro read alone, a 0 fF pixel on row 0 and a 60 fF pixel on row 31 (the far end of the column line): each read's code against the voltage that its ADC core sampled (adc_in at tsamp's fall); the two codes and their span are printed | at most 1 | 0 | LSB | typ | 0 | 0 | met |

Codes at typical, Cf = 0, 10, 20, 30, 40, 50, 60, 30 fF (the same run's column bench, the column on
the macro's netlist with the 50 um ADC core): 32 39 44 47 49 51 52 47 (the first read, 2.6 mV under its
code edge at its sampling instant, reads 32 where it read 33 on the earlier core; conv_error_lsb 1 at
typ, 0 at the other corners). At slow_cold 31 38 42 46 48 50 51 46, at fast_hot 34 41 45 48 50 52 53 48.
The macro read alone (macro_read, its flat extraction): 33 and 52 at typ for 0 fF on row 0 and 60 fF on
row 31, 31 and 51 at slow_cold, 34 and 53 at fast_hot, each at its ideal code. The ADC core redrawn into
the pitch reads every adc_read conversion at its ideal code at every corner (the mid-scale read 32); the
top plate's coupling to each bit's wiring is 0.3157 to 0.3162 fF a unit (`make dac_coupling`); the
model's fitted bit-5 weight is 0.5004 to 0.5006 and the DAC's largest DNL 0.006 to 0.009 LSB (0.16 to
0.20 LSB on the earlier core). Power at typ 0.0882 mW. The sizes: adc_core 50.00 x 97.16 um, readout
50.00 x 193.11 um, column_macro 50.00 x 1793.11 um (doc/datasheet.md, the column macro: pins and area
by part). Earlier figures (noise, crosstalk, the extracted site's Cs and Cp): doc/design.md and the
datasheet.

## Use

Two commands do all the set-up on a machine with the tools below:

    make        # netlists the cells, builds the logic, runs the whole column at typical; prints the eight codes
    make test   # pytest on the measurements, then signoff run on each configuration in signoff/
    make crossings  # the leaf cells' shortest benches at the crossings (not in CI), into doc/crossings.md
    make crosstalk  # a 0 fF pixel read beside a 0 and a 60 fF neighbour, typ and fast_hot (not in CI)
    make logic      # the SAR control's bench around the model and its reset test (also a bench of make test)
    make flow       # sar_ctrl through the stock OpenROAD flow at its slow and fast corners (also in make test)
    make lef        # the column macro's LEF abstract, Magic's lef write of its GDS (also a step of make test)
    make dac_coupling   # the ADC core's top plate against each bit's bottom-plate wiring, from its extraction
    make datasheet RUN=build/signoff RUN_NAME="..."   # doc/datasheet.md's tables and plots from a run of make test

The project needs these tools on PATH: ngspice (with d_cosim and Icarus's ivlng), xschem, KLayout
(with the kit's PCells), Magic (the LEF abstract), Icarus Verilog, yosys and OpenROAD with OpenROAD-flow-scripts at FLOW_HOME
(platform ihp-sg13g2), GNU make, Python 3 with numpy, scipy, pytest and matplotlib (requirements.txt), the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), and **signoff**, the sign-off command. Only signoff's last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on signoff/pending.
.ci/run installs what a registry serves and runs `make test`.

## Layout of the project
cells/ (xschem leaves, one block a file; column.spice, column_macro.spice, readout.spice, array_seams.spice,
load_rows.spice, pixel_site.spice, tile.spice and adc_core.spice by hand),
benches/ (ngspice decks; crossings.toml, the leaf benches at the crossings), measure/ (Python figures),
tests/ (pytest; cases/ self-made inputs, faults/ planted bugs), rtl/ (sar_ctrl.sv), model/
(column_model.sv, the column's real-number model, and its sweep bench), layout/ (tile.py,
the script that draws the pixel site and the 2x2 tile; adc.py, which draws the ADC core from the DAC of
adc_dac.py and the comparator and mux of adc_cmp.py; rowdrv.py, lshift.py and colbias.py, the periphery;
readout.py, the readout slice, and column.py, the column macro and array_seams; draw.py, the helpers they
share; png.py, the pictures), signoff/ (column.toml, tile.toml, adc.toml, rowdrv.toml, lshift.toml,
colbias.toml, column_macro.toml, the limits copies, pending), doc/ (datasheet.md with its plots and
the scripts that make them, design.md, design_review.rst, failures.md, runs.md with runs_cpu.py and
devices.py, crossings.md, tile.png, adc.png, periphery.png, macro.png, macro_sheet.py, model/ the model's parameters at each
corner), flow/ (flow.sh, sar_ctrl through the stock OpenROAD flow, with its config.mk and SDC).
