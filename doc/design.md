# Design notes: the readout column

What was built, and where and why it departs from the architecture (version 2). Figures stand in the
README's table and in doc/runs.md, each with the run that made it.

## Blocks
Leaf cells are xschem schematics in cells/ (one block a file, each with its symbol; the symbol's pin
order is the subcircuit's port order). `make netlists` writes build/cells/NAME.spice. The column,
cells/column.spice, is written by hand. The reasons for each device's size stand beside it in its
schematic.

| block | ports |
|---|---|
| pixel | sns rst cplb VDDA VSS |
| follower | in fb out vbp selb VDDA VSS |
| colbias | vbp ibias VDDA VSS |
| rowdrv | rst cplb sel selb rst_k cplb_k VDDA VSS |
| colmux | a b en enb VDDA VSS |
| sardac | vin top vcm samp sampb tsamp tsampb b5..b0 bb5..bb0 VDDA VSS |
| comparator | inp inn clk out VDDA VDDL VSS |
| lshift | in out outb VDDL VDDA VSS |
| column | rst_l cplb_l tsamp_l samp_l b5_l..b0_l cclk_l col_en_l sel0_l..sel7_l cmp plate0..plate31 ibias vcm VDDA VDDL VSS |

## Departures from the architecture, and why
- **follower has a port fb, its inverting input.** The architecture gives `in out vbp selb`. With the
  feedback wire inside the cell, no bench can open the loop of the real cell to show its phase margin.
  The column ties fb to out at every follower (`xfoK plateK col col vbp ...`), so the circuit is the
  same; follower_ac opens the loop there for AC only.
- **column's ports are the logic nets, not clk/start/rst_n.** The SAR control is behavioural in the
  benches (d_cosim), so the column subcircuit begins where the logic's outputs reach the kit buffers;
  benches/ctrl.inc holds the clock, reset, start, d_cosim and the bridges, shared by the column and
  mismatch decks. The hold and follower_ac decks drive the blocks directly.
- **24 load rows without row drivers.** Their pixels are held in reset and their followers powered
  down by tying rst, cplb and selb to VDDA, as their row drivers would with sel low. The inputs of
  those 24 row drivers on the shared rst and cplb lines are kit-free capacitor estimates (3 fF each),
  beside the 1.6 mm line estimates.
- **rowdrv's sel port is unused inside the cell** (the NOR form needs only selb). It stays in the port
  list of the architecture.
- **sardac's b5..b0 ports are unused inside the cell** (each tri-state driver needs only bb_i).
- **rshunt = 1 TOhm on every node** ([spice] options). Without it ngspice found no operating point of
  the whole column (powered-down followers' tail nodes and the DAC's top plate have no DC path). It
  adds 3.6 pA at most to any node, against 150 pA of the sense node's leakage budget.

## Logic
rtl/sar_ctrl.sv runs the read table (architecture section 2): code = 63 - N, `next` high in c6, cclk
from the kit gating cell sg13g2_lgcp_1 clocked by the inverted clk (sg13g2_inv_1), its enable from a
rising-edge flop. In the benches it runs in ngspice's d_cosim with Icarus (build/rtl/column_ctrl.vvp,
made by `make rtl`), wrapped with the outside world's row-select register (benches/column_ctrl.sv, bench
code). Its outputs leave through dac_bridges with 0.3 ns edges and 1 kOhm (a small flop's output
resistance) into kit buffers (sg13g2_buf_1, transistors) that drive the level shifters.

## Power figure
power_mw is the mean power from the VDDA and VDDL sources over the eight reads. It holds every
transistor of the column and the kit buffers; sar_ctrl itself is behavioural in d_cosim and draws
nothing there (its budget is 20 uW; it is not in the figure).

## Sign-off configurations
signoff/column.toml holds the column's rows at the specification's three corners (the locked
signoff/column.limits.toml). signoff/lshift.toml holds the level shifter's own rows at the supply and
process pairings that no corner of the column reaches: slow NMOS against fast PMOS (mos_sf) and both
slow (mos_ss), -40 C, VDDA 3.6 V with VDDL 1.08 V, besides typ. The shifter's sizes were chosen at both
pairings (doc/design_review.rst).

benches/crossings.toml, outside signoff/ (CI runs every configuration there), holds the leaf cells'
shortest benches at the crossings of the specification's ranges: ss, -40 C, VDDA 3.0 V, VDDL 1.08 V with
wcs passives; ff, 85 C at 3.0 V and 1.08 V with bcs passives; ss MOS with bcs passives and ff MOS with wcs
passives at 27 C, 3.3 V; sf and fs at 27 C, 3.3 V; typ beside them. Its rows are the blocks' budgets on
their benches' figures, a few read through a choice: the DAC's DNL plus kickback (0.15 LSB) is split in
halves, DNL on sardac_tb and the top plate's excursion at the decision on comparator_tb; the follower's
input range is its tail current at 0.58 VDDA within 10 % of that at 0.3 VDDA; the follower's tail and
colbias's ratio are held within 10 % of 20 uA and 2; rowdrv's delays are held to the 10 ns of its
edges; the comparator's static current to the shifter's 10 nA; offsets are sigmas of 20 seeded samples
at every corner. colmux_tran_tb has no budget and is not run. `make crossings` runs its spec check and
writes doc/crossings.md (doc/crossings.py, whatever the verdict; the target exits with signoff's status).
