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
