# Runs: bench times and where each figure comes from

Every figure here is from a schematic netlist (no layout is extracted yet). Times are wall-clock, read
from the run folders' file times; signoff runs up to eight simulations at once on this machine's eight
cores, one ngspice thread each, so a time here is that of one run under full load.

## Bench times per corner (R9)

Run: `.ci/run` on a clean clone of commit 430bb61 (2026-12-22), which took 16 min 52 s here, of which
signoff's spec check of the column 1006 s.

| bench | what is simulated | typ | slow_cold | fast_hot | runs in CI |
|---|---|---|---|---|---|
| column | 8 reads, 16.9 us, whole column with the logic in d_cosim | 619 s | 613 s | 608 s | 3 |
| mismatch | one read, 2.95 us, whole column (mean / longest of 20 samples) | 97 / 109 s | 100 / 115 s | 99 / 106 s | 60 |
| hold | held pixel, unselected pixel, follower and column load, 2.4 us | 26 s | 31 s | 30 s | 3 |
| follower_ac | loop gain, AC | 1 s | 1 s | 2 s | 3 |
| lshift_tb (signoff/lshift.toml) | one shifter, 240 ns, at typ, sf_cold_hi and ss_cold_hi | about 1 s each | | | 3 |

The mismatch row costs most: 60 runs of about 100 s, some 6000 s of the 7900 s of simulation in all.
CI's run of the first cut on its own machine took 2126 s (over the 30-minute aim), of which signoff's
spec check of the column took 2115 s, against 1006 s for the same work here.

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

## Leaf cells' shortest benches at typ

Run: `signoff sim signoff/dev_cells.toml BENCH --corner typ --samples 0` on 2026-12-22 (a working
configuration that declares the cells' benches; it gates nothing). Each took under 90 s.

| bench | figures printed |
|---|---|
| pixel_tb | sense node 1.605 V at 0 fF and 0.578 V at 60 fF; reset injection -10.6 mV; leak 0.03 pA; estimated span 19.9 codes |
| follower_tb | gbw 12.0 MHz, phase margin 82.7 deg, DC gain 39.8 dB (cell alone, 1 pF) |
| follower_tran_tb | tail 19.8 uA, off current 2.7 pA, offset -0.82 mV, settle 93.8 ns |
| colbias_tb | tail 19.89 uA from ibias 10.00 uA (ratio 1.988), vbp kick 13.2 mV |
| rowdrv_tb | rst_k and cplb_k delays 0.56 and 0.58 ns, edges 0.42 ns |
| colmux_tb, colmux_tran_tb | on-resistance at most 2.45 kOhm; charge injection 3.3 mV |
| sardac_tb | LSB 46.6 mV (gain -9.5 % from the top plate's parasitic), DNL at most 0.0008 LSB at codes 6 to 12, break-before-make 4.4 ns |
| comparator_tb | decision 1.90 ns, static current 0.46 nA, kickback 2.1 mV (0.036 LSB) |
| lshift_tb | see signoff/lshift.toml and doc/design_review.rst |

## Crossings

`make crossings` on commit 58d2b08 (2026-12-22) took 12 min 55 s here with three simulations at a time
(38 min of CPU), most of it the 280 mismatch samples of the two offset rows (comparator_offset about 12 s
a run); a trial without those rows, at reltol 1e-3, ran the other 63 runs in 40 s. Its figures are
doc/crossings.md.

## The main job at typical

`make` on a clean clone of commit 9b31669 (2026-12-22) ran `signoff sim signoff/column.toml column
--corner typ --samples 0` alone in 10 min 7 s and printed the codes 33 40 44 47 49 51 52 47 for Cf = 0,
10, 20, 30, 40, 50, 60, 30 fF (schematic): span 19 codes, least step 1 code, 8 cycles, conversion error
0 LSB, law error 0.22 codes, 0.121 mW; the same figures as the CI run.
