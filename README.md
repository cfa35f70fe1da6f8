# bidplatesense: readout column of a capacitive fingerprint sensor (IHP SG13G2)

Product IP: one readout column of a 500 dpi capacitive fingerprint sensor in IHP SG13G2, on sg13_hv
devices at 3.3 V (3.0 to 3.6 V) with its control logic on sg13g2_stdcell at 1.2 V (1.08 to 1.32 V),
-40 to 85 C. It turns 0 to 60 fF of finger capacitance into a 6-bit untrimmed code that rises with the
finger capacitance, one pixel every 8 cycles of a 4 MHz clock (500 kpixel/s).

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
  rowdrv_k: rst_k = rst OR !sel_k, cplb_k = cplb OR !sel_k    ^ samp tsamp b[5:0]   ^ cclk +--------+
  level shifters (VDDL -> VDDA): rst cplb tsamp samp b[5:0] cclk col_en sel[7:0] <- sar_ctrl and pins
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up on a machine with the tools below:

    make        # netlists the cells, builds the logic, runs the whole column at typical; prints the eight codes
    make test   # pytest on the measurements, then signoff run on each configuration in signoff/

The project needs these tools on PATH: ngspice (with d_cosim and Icarus's ivlng), xschem, Icarus
Verilog, GNU make, Python 3 with numpy, scipy and pytest (requirements.txt), the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), and **signoff**, the sign-off command. Only signoff's last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands on signoff/pending.
.ci/run installs what a registry serves and runs `make test`.

## Layout of the project
cells/ (xschem leaves, one block a file, and column.spice by hand), benches/ (ngspice decks),
measure/ (Python figures), tests/ (pytest; cases/ self-made inputs), rtl/ (sar_ctrl.sv), signoff/
(column.toml, the limits copy, pending), doc/ (design.md, failures.md, review.md, runs.md), model/,
layout/ and flow/ (not built yet: see signoff/pending).
