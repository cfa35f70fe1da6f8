# Review table: the plan's findings R1 to R10 and what shows each fixed now

The findings are those of the plan's design review (architecture version 2); doc/design_review.rst holds
the cases found by later reviews. Each line names the run that shows the fix and its result now. All
figures are from schematic netlists. "CI run" is `.ci/run` on a clean clone of commit 430bb61 on 2026-12-22
(the README's table is copied from it); figures at slow_cold and fast_hot that no row judges are printed by the same
run's post scripts (build/signoff/column/spec/BENCH/CORNER/post.log).

| id | finding | test or run | result now |
|---|---|---|---|
| R1 | comparator evaluated in the wrong half-cycle | column bench, conv_error_lsb <= 1 at every corner (row main_conversion); the logic bench's check that cclk rises only at falling edges | met: conv_error_lsb 0 at typ, 1 at slow_cold and fast_hot (CI run). The logic bench is not built yet (pending: logic_bench) |
| R2 | row select too late | column bench drives sel from `next` through an outside register (benches/column_ctrl.sv); law_error_codes and min_step_codes | met: law_error_codes 0.22 at typ (the row is typical-only; 0.27 at slow_cold, 0.50 at fast_hot, printed); min_step_codes 1 at every corner (CI run) |
| R3 | settling figure could not fail | hold bench settle_ns, referred to adc_in 4T after cplb's fall; pytest tests/test_hold.py::test_a_late_settle_prints_more_than_one_cycle | met: settle_ns 98.9 to 100.7 ns over the three corners (CI run); the pytest case passes |
| R4 | shared rst/cplb reset and coupled every pixel | rowdrv per row; hold bench pixel_leak_na on the unselected pixel's own supply, in a window with no edges; the crosstalk make target | met: pixel_leak_na 0.09 to 0.39 nA, worst at fast_hot, against 5 nA (CI run). The crosstalk target is not built yet (pending: crosstalk) |
| R5 | last 10 fF step had ~3 % margin | column bench min_step_codes and min_step_lsb at every corner; sardac_tb DNL near codes 6 to 12 | met: min_step_codes 1 at every corner; min_step_lsb 1.28 at typ, 1.36 at slow_cold, 1.20 at fast_hot (CI run); DNL at most 0.0008 LSB on sardac_tb at typ (doc/runs.md) |
| R6 | Cp <= 12 fF was below the plate alone | Cp estimated at 16.8 fF in cells/pixel.sch (12.5 fF plate and vias, the rest from the models); tile extraction printing Cs and Cp; column bench on the extracted tile | schematic part done; the tile is not built yet (pending: tile) |
| R7 | droop budget failed its row | hold bench droop_lsb at every corner | met: droop_lsb 0.012 at typ, 0.011 at slow_cold, 0.0034 at fast_hot against 0.25 (CI run). The plan expected the worst at fast_hot, but fast_hot gives the least; why has not been looked into yet (the figure is abs(start - end), so leaks in opposite directions can cancel in it) |
| R8 | shifter sized at the wrong supply pairing | lshift_tb at ss and sf, -40 C, VDDA 3.6 V, VDDL 1.08 V: signoff/lshift.toml, run by `make test` | met: worst flip 2.90 ns (ss_cold_hi, falling input) against 20 ns; 2.37 ns at sf_cold_hi |
| R9 | CI time unbudgeted | bench times per corner, doc/runs.md | recorded; the CI run took 16 min 52 s here (eight cores); CI's run of the first cut took 2126 s on its own machine, over the 30-minute aim, mostly the mismatch row's 60 whole-column reads |
| R10 | tail current inconsistent | hold bench tail_ua; column bench power_mw | met: tail 19.7 to 20.0 uA over the corners; power_mw 0.121 at typ against 0.4 (CI run) |
