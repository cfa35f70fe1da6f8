# Design failures met, with cause and fix

Each entry names the run where it was seen. Newest last.

## Benches and tools
- **A deck with a `.control` block ran its transient twice, and the second co-simulation saw no ports**
  (`mismatched XSPICE/co-simulator input counts: 4/0`). Seen in the first d_cosim trial under
  `signoff sim`. Cause: in batch mode ngspice runs the netlist's analysis again after the control block,
  and Icarus can't be loaded a second time in one process. Fix: every deck that writes a waveform table
  ends its control block with `quit`.
- **Icarus could not compile the kit's whole sg13g2_stdcell.v** (`ifnone with an edge-sensitive path is not
  supported`). Cause: specify blocks of other cells. Fix: the Makefile copies the modules of the two kit
  cells that sar_ctrl instantiates (sg13g2_inv_1, sg13g2_lgcp_1) into build/rtl/kitcells.v.
- **A looser time step moved the mismatch read's vsample by more than 1 mV.** Seen in trials of
  benches/mismatch.sp (the deck that signoff wrote, run by ngspice by hand) with `set xtrtol`: 7 alone moved
  vsample by +1.89 mV at typ; with the shorter prelude and steps of at most 5 ns, 4 moved it by
  +0.24 mV at typ but +1.26 mV at slow_cold, and 3 by +0.99 mV at typ.
  Cause: trtol scales the truncation-error limit, and the steps across the reset switch's opening (c0)
  and the coupling plate's edge (c0's fall) leave a different charge on the floating sense node: adc_in's
  level before sampling moved by up to 1.4 mV. Fix: xtrtol = 2 (+0.51 mV at typ, +0.61 mV at slow_cold,
  code unchanged at the three corners).
- **A run split by `stop when time > 800n` and `resume`, to loosen trtol after sampling, did not
  resume.** Seen in the same trials: ngspice stopped at 803 ns with "Too many iterations without
  convergence". Cause: not found; the co-simulation does not pick up again. Fix: none needed; the
  mismatch deck keeps one `run` and one trtol.

- **comparator_offset stopped at slow_cold with 'timestep too small' (trouble with node inp, at
  1.46 us).** Seen in the first runs of benches/crossings.toml, at reltol 1e-3 without rshunt. Cause not
  isolated: the same deck at the same corner completes at reltol 1e-4, and at 1e-3 with rshunt 1 TOhm.
  Fix: the crossings configuration runs at reltol 1e-4.
- **The simulator's shunts entered the leaf benches' leakage figures.** Seen at typ in the first run of
  benches/crossings.toml with the column's options: the unselected follower drew 70 pA from its supply
  (2.7 pA without rshunt) and the pixel's leak read 3.3 pA (0.025 pA without). Cause: rshunt puts 1 TOhm
  from every node to ground, about 3 pA for each node near VDDA. Fix: the crossings configuration has no
  rshunt; its benches find their operating point without it.

- **The whole column on the extracted site missed its CPU budget.** Seen in
  `signoff sim signoff/column.toml mismatch --corner typ --samples 0` on the first drawn site (100 s
  against 55 s) and in the CI run of commit 0daa685 (6798 s of simulation CPU for `make test`, the mismatch
  read 72 to 90 s a run, with the model, logic and flow still to come within 9,000 s). Cause: the extracted site held 26 MOS (split fingers
  and dummies, each extracted as a device) against the schematic's 11, and ngspice spends most of a run
  in the PSP models' load. Fix so far: the column bench took the mismatch read's step control (1231 s to
  640 s at typ, same codes), and the site was redrawn with 18 MOS (mismatch 0.80 of the time); looser
  tolerances (abstol, vntol, chgtol) were tried and gave nothing or more CPU (doc/runs.md). With the model,
  logic, flow and all four faults in, the CI run of 9bae9ee took 7346 s, within the 9,000 s; the mismatch
  read, 63 to 83 s a run, is still over its own 55 s share, listed on signoff/pending as cpu-budget.

- **The model bench hung, or read no control, where the project's path held a capital letter.** Seen on
  `.ci/run` in a clean clone under a temporary folder with capitals (the review's R27): the model bench at
  typ read "0 reads in the table", and at slow_cold and fast_hot one transistor read each waited on a
  futex in ngspice's Icarus shim until the bench's time-out. Cause: ngspice lowers the case of d_cosim's
  sim_args, and measure/model.py passed the logic's file by its absolute path ($ROOT); it also ran three
  ngspice in one folder. Fix: each simulation runs in its own folder (SIGNOFF_DIR/NAME) beside a
  .spiceinit, with build/rtl/column_ctrl.vvp linked there as ./cosim0.vvp; tests/test_model.py composes
  every deck of the bench for a root with capitals and finds no capital in sim_args. `make test` now
  runs every configuration and fails at the end if any failed (it stopped at the first).
- **The model's comparator deck stopped on the drawn core with 'timestep too small' (trouble with node
  col, at 422 ns).** Seen in `signoff sim signoff/column.toml model --corner typ` once adc_core's layout
  was keyed. Cause: col fed through 1 kOhm into the extracted mux's node. Fix: benches/model_cmp.sp
  drives col straight from its source, as model_dac.sp already drove vin.
- **A conversion's decision within about 3 mV of a code edge changed with the solver's step control.**
  Seen on one conversion of the schematic adc_core with the read's schedule in a scratch deck (PWL controls,
  2 ns edges, col through 5 kOhm) around the N = 17 edge at typ: with the column decks' settings (steps of
  at most 10 ns, xtrtol 2, KLU, reltol 1e-3) the last decision read 1 at 6 to 3 mV below the edge, 0 at 2
  to 0 mV below and 1 again at 2 mV above; with steps of at most 0.1 ns, or with reltol 1e-4, it read 0
  up to 7 mV below and 1 from 6 mV below on, in order. Cause: the comparator regenerates whatever input
  error the solver leaves, and at reltol 1e-3 that is a few mV near a decision. Not mended in the column
  decks (their CPU): a whole-column read within about 3 mV of an edge can read a code either way. adc_read
  at reltol 1e-4 stopped with 'timestep too small' at cclk (typ) and found no operating point (fast_hot),
  so it keeps the column's 1e-3; the model takes its threshold from conversions run at that tolerance, as
  its transistor reads are.
- **The noise bench never ran in CI.** Seen in the CI run of commit fefbae6: signoff's column report
  said "not run, as no row uses them: noise", and its folder held no noise run. Cause: signoff runs only
  the benches that a row uses, and the noise bench had none (the specification sets no noise limit); a
  [[goal]] with no bound on its figure did not make it run either (tried on a scratch copy of
  tile.toml's crosstalk). Fix: a stretch row read_noise_stretch in signoff/column.toml, printed and
  gating nothing, its bound the project's aim (doc/design.md, Departures).

## Cells
- **The comparator's kickback moved the DAC's floating top plate while it decided.** Seen on
  benches/comparator_tb.sp (kickback figure) in the first cut of the StrongARM. Cause: the input pair's
  gate charge swings as the pair's drains fall, and couples straight onto the top plate, which floats
  during the conversion. Fix: transmission gates isolate inp and inn onto 20 fF hold caps; they open on
  clk's rise, before the tail turns on (four delay stages later), and close only after reset. Kickback
  on the bench now ~2 mV.
- **The comparator's SR latch loaded its two StrongARM outputs unequally.** Seen on the comparator's
  benches while the cell was built. Cause: the gate load that the latch's NAND inputs put on o1 and o2
  depended on the stored state, so one side of the StrongARM was slower after each decision. Fix: both
  inputs at the bottom of their stacks (MN1a, MN2a), whose gate load does not depend on the state.
- **An lv inverter inside the level shifter leaked ~5 nA at fast_hot.** Seen on benches/lshift_tb.sp
  (iq_na). Cause: sg13_lv leakage at 85 C, fast. Fix: the shifter's input inverter is of hv devices on
  VDDL (about ten times less leakage); the shifter now draws at most 0.002 nA at the three corners of signoff/lshift.toml.
- **The DAC bench's LSB, read from code 63, was wrong.** Seen on benches/sardac_tb.sp. Cause: with vin
  at 0.15 VDDA, code 63 drives the top plate above VDDA, where the switches' junctions clamp it. Fix:
  the LSB is measured from codes 0 and 32, both inside the rails.

## Column
- **No operating point of the whole column.** Seen in the first `signoff sim signoff/column.toml column
  --corner typ`. Cause: the tail nodes of powered-down followers and the DAC's top plate have no DC
  path. Fix: rshunt = 1 TOhm on every node in [spice] options (doc/design.md gives its error budget).

- **The first drawn site gave a span of 15 codes at typ** (row code_span: at least 16). Seen in
  `signoff sim signoff/column.toml column --corner typ --samples 0` on the first extraction of the site
  (codes 37 to 52). Cause: its sense wiring (24.5 fF, see Layout) made C0 = Cs + Cp 42 fF and k 0.43.
  Fix: the sense wiring redrawn (16.3 fF) and Cs resized to k = 0.49; the same run on the redrawn site
  gives 19 codes (33 to 52).
- **The held sense node moved 0.89 LSB on the first extracted site** (row droop: at most 0.25), with
  settle_ns 189 ns. Seen in `signoff sim signoff/column.toml hold --corner typ --samples 0`. Cause: the
  column line carried its 240 fF estimate on top of the 32 drawn sites' own bus segments (~21 fF each),
  so the selected follower took ~150 ns to slew it up; while it slews, the input pair's tail and drain
  nodes rise and lift the floating sense node, and the part of that lift after the reference point
  (0.5T after cplb's fall) counts as droop. Fix: no estimate on the column line and vbp (the sites'
  segments are the line), which gave 0.27 LSB at typ; the site's column buses then drawn with less
  capacitance (see Layout).

## Layout
- **The 40 x 40 um sense plate failed DRC as a wide metal without a slit** (Slt.c.TM2, TopMetal2 wider
  than 30 um). Seen in the first `signoff run signoff/tile.toml` of the drawn site. Cause: the kit's
  maximal deck asks for slits in any metal wider than 30 um. Fix: one slit of the least size, 2.8 x 2.8 um,
  on TopMetal2's slit layer at the plate's centre, clear of the MIM and of every TopVia2; Magic cuts it
  out of the plate, so the extraction carries the plate as made.
- **A tap ring's corner contact stood outside its Activ** (Cnt.c), same run. Cause: layout/tile.py placed
  a side's contacts to within 0.04 um of the side's end. Fix: contacts keep 0.12 um of Activ and Metal1
  around them.
- **The Via2 joining the cpl track to the coupling plate's via stack sat on the track's end** (V2.c1), same
  run. Cause: the via was drawn apart from the track, whose length came only from the devices it joins.
  Fix: every via onto a track lengthens the track to cover it.
- **The input pair's implants left 0.14 um gaps** (pSD.b) once its pieces were packed 0.5 um apart.
  Cause: each PCell draws its own pSD 0.18 um past its Activ. Fix: one pSD rectangle over the six pieces.
- **The sense node's wiring came to 24.5 fF in the first extraction**, 5.3 fF of it to the mirror node nd
  and 2.6 fF to the tail. Cause: the 10 um fingers of the tail units set the channel's height, so the
  input pair's gates climbed 8.7 um to their track beside their own drain and source strips, and the sns
  track ran 15 um between the nd and cpl tracks. Fix: the tail units (four 5 um fingers each) in a row of
  their own above the channel, and sns the channel's lowest track, 0.6 um from the next one (the tail,
  which follows sns); the pair's gates reach it within 0.6 um. The sense wiring is now 16.3 fF (nd 1.1 fF,
  tail 1.1 fF), and Cp 17.9 fF at typical.
- **The held sense node moved 0.268 LSB at typical on the extracted site** (droop_lsb, limit 0.25), with
  settle_ns 150. Seen in `signoff sim signoff/column.toml hold --corner typ` once the column simulated the
  extracted site on all 32 rows. Cause: after cplb's fall the selected follower slews its column line with
  its 20 uA tail, and the rise of its tail and drain nodes lifts the floating sense node; the slew took
  ~150 ns, so part of the lift came after the 125 ns reference. The line's load was ~1.4 pF, of which each
  site's col and fb wiring carried 21 fF: the follower sat at the plate's left, so its out and fb tracks
  ran 25 um on Metal2 to the buses, beside the nd and tail tracks, and the Metal3 buses lay 0.6 um from vbp
  and VDDA. Fix: the site redrawn with its devices at the plate's right half next to the buses; col and
  fb beside the plate, the rails across the gap (VDDA on Metal3 under VSS on Metal4); MP2 one device of
  two fingers round a shared drain (half its drain area on col); the mirror in two cross-coupled rows;
  nd on a track of its own under the pair; sns with no track (each A gate and MN1's drain go straight up
  to the plate). col+fb wiring 9.8 fF a site; droop_lsb 0.052 at typ, 0.045 at slow_cold, 0.054 at
  fast_hot; settle_ns 121. The sense wiring is 15.8 fF (nd 1.0 fF, tail 0.6 fF), k 0.494 at typ, and Cs
  keeps its size. Moving the rails further from col and fb did not help: a fringe that no neighbour takes goes to the
  substrate (VSS) in the extraction, so only the wires' length counts.
- **The sense node shorted to VDDA in the first extraction of the redrawn site** (LVS: ports sns and
  VDDA shorted). Cause: layout/tile.py placed A2's via stack to the plate midway between A2's drain and
  the next device's source, where its Metal1 pad met the Metal1 bar that ties the dummy D2 to the well
  ring. Fix: each stack sits midway between its own source strip and the next device's (0.41 um of
  Metal1 space on both sides).
- **The sense node's coupling to nd rose from 0.99 to 1.02 fF when the tail units became one finger each**
  (two 20 um fingers lying along x, in a well ring of their own above the pair). Seen in
  `signoff extract signoff/tile.toml pixel_site`. Cause: nd's Metal3 jumper from under the pair to the
  mirror rows runs 35 um under the plate, and the drawing that took the tail units' vertical fingers and
  channel from under it left more of its fringe to the plate. Fix: the mirror's band moved 4 um down, as
  close to the tail units' well as the rules allow, and the jumper drawn at Metal3's least width (0.2 um):
  sns-nd 0.97 fF, sns-tail 0.55 fF, sense wiring 15.7 fF.
- **The row driver's shared buses coupled each other** (layout/rowdrv.py, first drawing): the rst and
  fon buses on Metal3 side by side 0.5 um apart gave 4.2 fF of coupling a row, about 134 fF over the
  column's 32 rows, on two lines that switch at different edges. Fix: the buses two tracks apart with
  short jumpers between them: 1.0 fF a row.
- **Two lying devices of the level shifter shorted in to inb** (layout/lshift.py, first drawing; LVS
  failed and the bench found no edges). Cause: lying devices 0.75 um apart, so one gate's contact poly
  (0.57 um past the Activ) touched the next device's poly overhang (0.18 um). Fix: 0.93 um apart
  (0.57 + 0.18 + Gat.b's 0.18).
- **The level shifter's substrate-tie strip under the VSS rail broke pSD.j1, TGO.a and pSD.c1**: its pSD
  was 0.2 um from the NMOS gates (0.4 um needed under ThickGateOx), and a tie running to the cell's edge
  can't have ThickGateOx 0.27 um past it. Fix: local ties in the NMOS row.
- **The turned pmosHV PCell draws pSD 0.4 um past its Activ's ends**: in the level shifter it overlapped
  MI2's n-tie (pSD.e/f, Cnt.g1/g2) and left a 0.13 um pSD gap between MO2 and MO4 (pSD.b). Fix: MI2 moved
  0.24 um, one pSD drawn over MO2 and MO4. Two smaller DRC misses on the way: a gate pad with under
  0.09 um2 of Metal1 where its via sits on its track (M1.d: a larger pad), the VDDL jumper's Metal2 0.03 um
  past its via (M2.c1: extended).
- **The column bias's NWell and EXTBlock spacings** (layout/colbias.py, first drawing): the NWell reached
  0.5 um past the n-tap ring where a tap inside ThickGateOx needs 0.62 (NW.e1; 0.7 um now, as tile.py
  draws it), and the p-tap ring's pSD stood 0.30 um from the rppd's EXTBlock, 0.2 um wider than its body
  on each side (EXTB.c; the ring's side moved out 0.2 um).
- **The column bias's fault patch stopped reaching the simulation once colbias was drawn.** The patch
  tests/faults/colbias_diode_width.patch changed only cells/colbias.sch, and every deck now simulates
  colbias's extraction. Fix: it makes the slip in the schematic and in the drawing alike (MD 200 um),
  built with `make netlists layout`. Its first redrawing failed LVS: R1 stood in MD's rows, so a 200 um
  MD would run under it, and the VSS track from MR's gate assumed MR left of the bus and stopped short of
  its via (MR's gate open). Fix: MD's rows hold nothing else, MD's gate contact and ibias at its fixed
  left end, the track's ends sorted. On a patched copy at typ the hold bench read droop 0.96 LSB (tail
  3.30 uA) against 0.022 LSB. Its old header said each tail got about 2 uA; it is 3.3 uA at typ.

## ADC core
- **LVS found VDDA joined to VSS in the first adc_core.** Seen in the first `signoff run
  signoff/adc.toml --only drc,lvs`. Cause: layout/adc.py carried the DAC's VSS strap into the gap by the
  bounding box of all the Metal4 that the strap joins (up to the array's top), which reached the DAC's
  VDDA line at its right edge. Fix: the script takes the strap as drawn (the widest box under the
  strap's label), not its merged net.
- **The drawn DAC failed DRC in several places on its first drawings** (layout/adc_dac.py, DRC of the cell
  alone): TopMetal1 of a lone 1.8 um cmim too narrow (TM1.a; every unit now under a 1.64 um strap or
  pad), adjacent PMOS implants 0.26 um apart (pSD.b; one implant a row), a gate pad with its via pad
  under Metal1's least area (M1.d), a tap's last contact 0.02 um from Activ's end (Cnt.c), a well tap
  under thick oxide without 0.62 um of NWell round it (NW.e1), Via2 pads too close on tracks at a
  0.55 um pitch (M2.b), and LVS: the switch's VDDA line crossing the VSS strap on Metal4, and b5..b0
  unlabelled. Each mended in the drawing.
- **The DAC's top plate had 12.0 fF to VSS with a continuous TopMetal1 ring over the dummies.** Seen in
  the cell's extraction. Cause: the ring's fringe to the dummies' bottom plates. Fix: each dummy has its
  own TopMetal1 pad, pushed outward: 9.6 fF.
- **Bit 5 is about 0.1 LSB light as drawn** (extracted weights against the unit's capacitance at typ:
  -0.098 LSB; bits 4 to 0 within +0.03 LSB). Cause: most of the core's edge units are bit 5's, and their
  top plate's fringe reaches the dummies (VSS) instead of a neighbour's bottom plate. Tried: the straps
  run on past the edge units' MIM: -0.074 LSB, with 0.58 fF more from the top plate to VSS; not kept.
  Left: adc_read's read 7, 3 mV below the mid-scale edge at its source (5 mV in vsample), reads one code
  high at every corner, conv_error_lsb 1 against the row's 1. Mended when the core was redrawn into the
  pitch (below: every unit's neighbourhood alike, the top plate one sheet).
- **The first extracted comparator decided 1 for every input within 60 mV** (layout/adc_cmp.py, a deck of
  benches/comparator_offset.sp on the extraction). Cause: x2 and o2 about 1 fF heavier than x1 and o1
  (track order; o2 running farther to the SR latch). Fix: VSS tracks on both sides of x1/x2 and o1/o2,
  o1 and o2 over the same x range, the pair's drains facing each other (x1 and x2 now within 0.06 fF);
  cke's column moved away from gp's, the well carried on under gn's column, swon/swonb's tracks run past
  both inputs. Its decision threshold on the extraction: +0.8 to +1.8 mV at typ.
- **The ADC decided below its code edges in whole-column reads, and the model did not know it** (the
  review's R25: 9 of 20 mismatch samples at typ read one code high, 6 to 20 mV below the edge). Parts found
  on adc_core (adc_read: eight conversions through 5 kOhm, the SAR control in d_cosim, the shifters' edges):
  - adc_in's kick at the sampling instant: the top switch's charge, as it opens, pulls adc_in through
    the array and the source's 5 kOhm, and vsample (adc_in at tsamp's fall through VDDA/2) holds part of
    it while the array's charge does not: -5.7 mV at typ on the schematic core, -2.2 to -3.0 mV drawn
    (sample_kick_mv, adc_read on the schematic core and on commit 98a6148's drawing). The figure stays as the architecture defines it (conservative for conv_error_lsb).
  - the top plate's own charge: the top switch at its opening and each decision's kick: top_shift_mv
    -3.5, -2.6 and -4.6 mV at typ, slow_cold and fast_hot (`signoff run signoff/adc.toml` on the drawing
    of commit 98a6148, MTP 0.5 um), its least -8.8 mV
    at a decision (the mid-scale trial, with bit 5's weight in it).
  - the comparator's own switching point in the column: bracketed within about +-2 mV.
  - the solver's decision error near an edge (above, Benches and tools), and the column's old wire-load
    estimates, which are gone.
  Attempts: (1) the top switch's PMOS from 0.5 to 1.0 um, so that its channel charge at vcm matches
  the NMOS's: on the schematic with even edges the plate's step at the opening went from -1.1 to +0.05 mV
  at typ; on the drawn core (the same run on the drawing of commit ad5546d) top_shift_mv went to -3.2,
  -2.3 and -4.1 mV (kept; its first drawing left the
  PMOS's well unconnected and a Metal4 notch, mended by carrying the VDDA line up to the moved tap).
  (2) adc_read at reltol 1e-4, for the near-edge decisions: it stopped (above). (3) the comparator's
  input switches' PMOS from 0.5 to 1.0 um (schematic, even edges): the top plate's step at the
  isolation went from -1.2 to +1.2 mV but the differential error at the isolated inputs from -1.7 to
  -2.0 mV: not taken. The model now fits the ADC's threshold from eight conversions of the drawn core
  around code edges (adc_thr_mv) instead of a ramp on a stand-in top plate.
- **The first 50 um core: the top plate kicked by its own switch's gates** (adc_read at typ on the first
  pitch drawing: threshold shift -8.9 mV, top_shift -7.6 mV, reads 1 and 7 one code low). Cause: the
  top switch drawn as the mux's transmission gate put its tsamp and tsampb gate lines beside the top
  plate's strips and tracks (0.52 and 0.31 fF). Fix: the gate cell's lines leave away from its a and b
  tracks (tgate's gates_out in layout/adc_cmp.py): 0.06 and 0.08 fF, top_shift -1.8 mV on that drawing.
- **Edge units coupled less to the top plate than inner ones** (R32, measure/dac_coupling.py on trial
  extractions of the pitch drawing). With the TopMetal1 grid the coupling a unit ran from 0.340 fF (bit
  5, 20 of its 32 units on the core's edge) to 0.385 fF (bit 0): a spread of 13 %, the MSB 0.078 LSB
  light. Tried: the grid's straps run on to the 1.64 um that the dummies' pads allow (no better); longer
  straps, in trial extractions that break the spacing rule (7.6 % at 0.46 um, 3.5 % at 0.9 and at
  1.7 um); the grid's edge holes filled (14.8 %: the holes' edges' fringe dominates); a solid sheet
  (9.1 % at 0.13 um past the core, 1.1 % at 0.9 um). Fix: one TopMetal1 sheet 0.9 um past the core,
  the dummies drawn without the PCell (MIM and Vmim) under a VSS TopMetal1 band on the ring's outer
  side, the ring 0.44 um farther out: 0.15 % and +0.0013 LSB; adc_read's read 7 reads 32 at every corner.
- **swon and swonb coupled 0.27 and 0.46 fF onto the top plate** (the extraction of the earlier core).
  Cause: the isolation gates' Metal1 lines ran beside the inputs' strips in the channel between them.
  Fix: the gates leave into the channels on either side (swon into C0, swonb into C2) and join on
  Metal3 columns: 0.11 and 0.10 fF. The first try put the columns on gp's side only, which unbalanced
  swonb's coupling to gn and gp (0.79 against 1.17 fF); mirrored columns restore it (1.171 and 1.174 fF).
- **The first pitch drawing was 50.08 um wide**: the right dummies' TopMetal1 pads reached past the
  ring's Metal5. Fix: the array moved left, and later the pads gave way to the ring's band.
- **The tile's planted fault no longer applied** (`.ci/run` on a clean clone of commit de8101f:
  tile.toml's faults check, "patch exited with 1: 1 out of 3 hunks FAILED"). Cause: the
  drawing helpers and the layer table moved from layout/tile.py into layout/draw.py, and the patch's
  first hunk edited the old table; its drawing also called the old layer(). Fix:
  tests/faults/plate_under_sense.patch made again against today's tile.py and draw.py (the same slip);
  `signoff run signoff/tile.toml` catches it again.

## Column macro
- **Nothing could pass beside the core in the readout** (the first readout, drawn against the earlier
  core). Cause: its VSS and VDDA trunks ran down beside adc_core at the sites' bus x, which needs a core
  of at most about 45 um; the redrawn core is 50 um wide with Metal4 straps from edge to edge. Fix:
  three Metal5 trunks (VSS, ibias, VDDA) cross the core where it has no Metal5 (left of its DAC),
  dropping onto its straps, and turn on Metal5 in the channels above and below it.
- **The shifters' inputs had no bottom-edge labels** (LVS of the readout: "port tsamp has no label on a
  drawn shape"). Cause: the shifters' inputs and adc_core's pins share names (tsamp, samp, b5..b0,
  cclk), and one entry of layout/readout.py's routing table overwrote the other. Fix: the inputs are
  kept under keys of their own.
- **Jog vias 0.04 um apart** (DRC of the readout: M2.b, M3.b). Cause: a riser took a free x 0.44 um
  from its own core pin, so the jog's two via pads nearly met. Fix: a run is directly under its pin or
  at least one track (0.6 um) away from it.
- **Two Metal2 pins stepped up at the same height** (DRC: M3.b). Cause: adc_core's cclk and cmp, 0.6 um
  apart, both stepped up to Metal3 at the same y, their pads 0.2 um apart. Fix: neighbouring Metal2
  pins step up 0.6 um apart in y.
- **The probe labels became LEF pins** (signoff's lef check: "PIN col is no port of the schematic").
  Cause: Magic's `port makeall` turns every label of the top cell into a port, col, adc_in and top
  among them. Fix: the Makefile's LEF rule takes their port away again (`port remove`) before `lef write`.
- **The column's first run on the macro failed at its operating point** ("Transient op failed", a
  singular matrix at the bias; every shifter output in the macro at 1 uV; `signoff sim
  signoff/column.toml column --corner typ` on the first cells/column.spice with column_macro). Cause:
  ngspice puts a parameter's value in place of a node that stands 100th or later on an instance line and
  bears the parameter's name: the macro's VDDL, 142nd of its 144 ports, became the parameter vddl's
  value and the net floated (a two-node subcircuit with 98 dummy ports before VDDL worked, with 99 it
  failed, nested or not). A 0 V source joining VDDL to another name made the runs 3 to 8 times slower
  (KLU; the column bench reached signoff's 30-minute time-out). Fix: column_macro's ports begin with the
  bottom-edge pins and the supplies, so that VDDL stands 15th; the rows' pins, which bear no
  parameter's name, come after them.
- **The model's conversions stopped, and one mismatch sample found no operating point, in the first CI
  run with the macro** (`.ci/run` on a clean clone of 8906787: column.toml's model
  bench, 'timestep too small ... trouble with node "cclk"' in its ADC deck at typ (7.75 us) and slow_cold
  (1.25 us); the mismatch read at typ, sample 11, 'Transient op failed', NaN after gmin and source
  stepping; the planted fault dac_bit3_slice_on_bit4 then had nothing to catch). Causes: in adc_read's
  deck (which the model's ADC deck is) cclk reached the comparator through 1.2 kOhm and the redrawn
  core's 8 fF of cclk wiring alone, the readout's wiring between shifter and core missing; the operating
  point of that sample was lost by KLU (the same deck with Sparse converges). Tried on copies of the
  failing run folders: gmin 1e-11 (the model's deck at slow_cold still stopped, and mismatch sample 1,
  which had passed, lost its operating point); xtrtol 1 (slow_cold ran, typ stopped at 4.5 us); steps
  of at most 5 ns, or reltol 1e-4 (slow_cold still stopped); xtrtol 3 ran, but loosens the step control
  that the reads were checked with (not taken).
  Fix: adc_read.sp gives each switching control the readout's wiring that the drawn macro's extraction
  holds beyond the core's own (6 to 17 fF; cclk 17 fF): the model's ADC deck runs at all three corners;
  mismatch.sp runs on Sparse (samples 1 and 11 converge, about 16 % more CPU a run), the model's
  transistor reads keep KLU. The next CI run (f8c865b) passed every mismatch sample and
  the model's ADC deck, and stopped in the model's DAC deck at fast_hot ('timestep too small' at vcm at
  the sampling edge, 408 ns): benches/model_dac.sp takes the same wiring capacitors, and its DAC steps
  stay as they were to six digits (top_b5 0.26205, 0.28639 V at slow_cold and typ) and run at fast_hot.

## Logic
- **cclk stayed high after rst_n fell during a decision.** Seen in the first run of the logic bench
  (benches/sar_ctrl_tb.sv): rst_n dropped in c4's low half left cclk = 1 while every other output was
  idle. Cause: the kit gating cell's latch has no reset and holds its enable while clk is low, so the
  flop's asynchronous reset of cen reached cclk only at clk's next rise. Fix: cclk is the gating cell's
  output ANDed with rst_n (sg13g2_and2_1 in rtl/sar_ctrl.sv); the edge table is unchanged, and the
  column at typ gives the same eight codes (33 39 44 47 49 51 52 47, conv_error_lsb 1).

## Model
- **Icarus 13 did not compile the model's first parameter reader** (`Method getc is not a string
  method`; a ternary of "" and a substring 'Data types bool and string do not match'; a `case` on a
  string matched the wrong names at run time, `%cmp/u operand width mismatch`). Seen compiling
  model/column_model.sv with `iverilog -g2012`. Fix: the reader indexes strings as `line[i]`, takes
  `substr` in an `if`, and finds a name by comparing it with each of the fifteen names in a loop.
- **benches/model_cmp.sp stopped with 'timestep too small' (trouble with node inp, 1.18 us, typ)** in the
  model bench's first run at typ, with steps of at most 2 ns. Cause not isolated (the same trap as
  comparator_offset's at reltol 1e-3). Fix: no step limit (`.tran 0.5n 1720n`); the deck then completes
  at typ, slow_cold and fast_hot.
- **benches/model_dac.sp stopped with 'timestep too small' (trouble with node vin) at fast_hot**, at
  1.5006 us, 6 ns after the second sampling ended, with steps of at most 5 ns; at typ it stopped at
  405.8 ns with steps of at most 2 ns, and so did the planted DAC fault's copy at typ with 15 fF on vin.
  Cause: vin had only the sampling switches' junctions (and then 15 fF) on it behind 1 kOhm, where the
  switches open. Fix: vin straight from its source (it only sets the sampled charge) and steps of at
  most 1 ns: the deck completes at the three corners and on the faulted DAC, with the same weights to
  1e-4 at typ.
- **The comparator's decision dithered near its flip** in benches/model_cmp.sp: over a 1 mV a decision
  ramp its output changed five times between -2.1 and +0.9 mV at typ, so a fit that wanted one flip
  failed. Cause: the isolation switches' hold capacitors keep part of the previous decision's input.
  Fix: the offset is the middle of the band from the last decision of the low end's state to the first of
  the high end's after it (cmp_band_mv: 4.9 mV at typ, under 0.1 LSB), and the ends of the ramp must each
  decide one way.
- **The comparator's inputs swapped would not be caught by the model's rows.** A reversed decision keeps
  the bit on trial while the input lies below the trial level; every input of the column (0.59 to
  1.59 V at typ, the model bench's vadc figures) lies below the MSB's level, VDDA/2, so the search keeps
  every bit: N = 63 and code 0 at every finger. The model does so (tests/test_model.py, a reversed
  cmp_sign); the transistor column was not run with the swap, but the same search on the same reversed
  decisions gives the same code, so the sweep never falls and the two would agree. Fix: the planted
  model fault is a DAC slip that breaks the bits' superposition instead
  (tests/faults/dac_bit3_driver_on_bit4.patch), which the agreement row judges: on a patched copy at typ
  the model read 32, 32 and 35 and the transistors 32, 40 and 42 at 0, 30 and 60 fF (agree_codes 8).
- **The model's DAC fault stopped reaching the simulation once the DAC was drawn.** The patch
  tests/faults/dac_bit3_driver_on_bit4.patch changed only cells/sardac.sch, and every deck now simulates
  adc_core's extraction. Fix: tests/faults/dac_bit3_slice_on_bit4.patch makes the slip in the schematic
  and in the drawing alike (bit 3's switch slice on bit 4's plates, its track run on to bit 4's line), so
  LVS still matches: on a patched copy at typ the model read 32, 37 and 52 and the transistors 32, 40 and
  43 at 0, 30 and 60 fF (agree_codes 9).
- **The model's threshold fit left a band of 9.8 mV at typ** when its eight conversions stood 1 to 9 mV
  below code edges. Cause: against the fitted weights' levels, with the kick in vsample, the margins
  came out 7 to 13 mV below, all decided 0 but one. Fix: the ladder stands four inputs below an edge and
  four above (-7 to +7 mV): band 1.9 mV.
