# Runs: CPU seconds and where each figure comes from

@CI@

## The column bench's step control

benches/column.sp takes the mismatch read's step control (below): at most 10 ns a step, xtrtol 2, KLU
and only the table's vectors saved. `signoff sim signoff/column.toml column --corner typ --samples 0`
on the same extracted site (the site of commit a750730), before (commit abe5cbe) and after (commit
fc0eeaa): 1231 s and 640 s of CPU; the same eight codes (33 40 44 47 49 51 52 47), min_step_lsb
1.3021 and 1.3034, power 0.12289 and 0.12287 mW, sns_min_v -45 and -43 mV.

## The mismatch read

benches/mismatch.sp still reads one 30 fF pixel (row 0) of the whole column (32 rows, DAC, comparator,
shifters, sar_ctrl in d_cosim) from the reset state. What changed:

1. Prelude and stop (commit 8b55e17): rst_n is low over the first rising (125 ns) and falling (250 ns)
   edge of clk, which reset every flop, and rises at 300 ns; start is high from 260 to 510 ns; c0 is at
   375 ns (was 625 ns). The run stops at 2.64 us, 13 ns after done's fall (was 2.95 us). ctrl.inc now
   sets rst_n's rise at tstart + 40 ns, which is 490 ns for the column deck as before: a deck with only
   that source gave the same waveform, bit for bit, from the old and the new line.
2. Step control (commit 55e819f): `.tran 1n 2.64u 0 10n` (at most 10 ns a step; the old `.tran 1n
   2.95u` allowed 1 ns) and `set xtrtol=2`: with d_cosim's 'A' devices ngspice lowers trtol from 7 to 1
   for the whole circuit, and xtrtol sets it. Only the table's eleven vectors are saved.
3. KLU in place of Sparse 1.3 (`.option klu` in the deck only): the same code and vsample, to six
   digits, at typ and slow_cold, with factor and solve taking 4.6 s in place of 7.9 s.

Each step at one corner, `signoff sim signoff/column.toml mismatch --corner C --samples 0`:

| deck | typ code, vsample | slow_cold code, vsample | accepted time points (typ) |
|---|---|---|---|
| before (7763b8b) | 47, 0.834866 V | 46, 0.815659 V | 5249 |
| 1: prelude and stop | 47, 0.834897 V (+0.03 mV) | 46, 0.815574 V (-0.09 mV) | 4886 |
| 1 and 2 | 47, 0.835375 V (+0.51 mV) | 46, 0.816264 V (+0.61 mV) | 2216 |
| 1, 2 and 3 | 47, 0.835375 V (+0.51 mV) | 46, 0.816264 V (+0.61 mV) | 2215 |

The deck that signoff wrote, run by hand with `rusage all` after `run`, at typ: 19114 transient
iterations before, 11709 after (1, 2 and 3); the matrix load (the devices' models) took 83 % and 88 % of
the analysis time.

CPU seconds, /usr/bin/time on `signoff sim ... --corner C --samples 0 --out DIR`, on 2026-12-22. The
before and after decks ran side by side (a clean copy of 7763b8b beside this tree), one corner after
the other, while other jobs shared the machine (load 2.3 to 2.6 with these two):

| corner | before: code, vsample, CPU | after: code, vsample, CPU | after / before |
|---|---|---|---|
| typ | 47, 0.834866 V, 114.6 s | 47, 0.835375 V, 64.7 s | 0.56 |
| slow_cold | 46, 0.815659 V, 111.1 s | 46, 0.816264 V, 62.6 s | 0.56 |
| fast_hot | 49, 0.839091 V, 115.4 s | 49, 0.839625 V, 64.5 s | 0.56 |

A second fast_hot pair, five minutes later: 117.3 s before, 64.6 s after (0.55).
The same before deck took 80.8, 83.1 and 85.5 s (typ, slow_cold, fast_hot) an hour earlier, with
the machine almost idle: the machine's speed moved by 40 % within the hour, so the ratio is the firmer
figure. At the idle hour's speed the after deck comes to about 45, 47 and 48 s.

### On the extracted site

With every row a drawn pixel site, the mismatch read cost about 100 s of CPU at typ on the site of
commit c97676e (26 MOS a site against the schematic's 11; the column holds 1318 MOS in all). The site
redrawn with 18 MOS (commit 33bd8c1; 1062 MOS in the column) took 97.5 s where the 26-MOS site took
121.3 s, the two run side by side under the same load (ratio 0.80). The 55 s a run of the architecture's
budget is not reached on the extracted site: about three quarters of the run is the PSP models' load,
and more than half the column's MOS are in its 32 sites; the CI run's figures are in the table above.

## Crossings

`make crossings` on commit 0ceae33 (2026-12-22; the only uncommitted change was this file's draft) took
17 min 55 s here with three simulations at a time, beside other work (42.5 min of CPU), most of it the
280 mismatch samples of the two offset rows. All 24 budgets were met at every crossing; pixel_tb reads
the drawn pixel site's extraction, the other benches the schematics. Its figures are doc/crossings.md.
An earlier run on the schematic pixel that still carried its wire-load estimates (commit 58d2b08) met
every budget too; with the estimates gone from the schematic, the first run of the same configuration
read the pixel's 0 fF level at 0.77 VDDA (no Cp), and pixel_tb was moved onto the drawn site.

## Crosstalk

`make crosstalk` on commit 70b0ca5 (extracted tile, with the plate-to-plate estimate of 0.76 fF): the
0 fF pixel moves by -0.410 LSB at typ and -0.416 LSB at fast_hot when its same-row neighbour goes from
0 to 60 fF (doc/design.md, "Crosstalk from the same-row neighbour").

@MAIN@
