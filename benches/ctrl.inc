* ctrl.inc: the logic and the outside world around the column (benches/ctrl_logic.inc) and the column
* itself, shared by the column and mismatch decks. The deck sets .param tstart (start's rise) and tstop_start
* (start's fall) before including this file; rst_n rises at tstart + 40 ns.
.include ctrl_logic.inc

xcol rst_l cplb_l tsamp_l samp_l b5_l b4_l b3_l b2_l b1_l b0_l cclk_l col_en_l fon_l
+ sel0_l sel1_l sel2_l sel3_l sel4_l sel5_l sel6_l sel7_l cmp
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12
+ plate13 plate14 plate15 plate16 plate17 plate18 plate19 plate20 plate21 plate22 plate23 plate24
+ plate25 plate26 plate27 plate28 plate29 plate30 plate31 ibias vcm VDDA VDDL 0 column
.include ../cells/column.spice
.include ../cells/column_macro.spice

* the finger on the 24 load rows: 30 fF each
cf8  plate8  0 30f
cf9  plate9  0 30f
cf10 plate10 0 30f
cf11 plate11 0 30f
cf12 plate12 0 30f
cf13 plate13 0 30f
cf14 plate14 0 30f
cf15 plate15 0 30f
cf16 plate16 0 30f
cf17 plate17 0 30f
cf18 plate18 0 30f
cf19 plate19 0 30f
cf20 plate20 0 30f
cf21 plate21 0 30f
cf22 plate22 0 30f
cf23 plate23 0 30f
cf24 plate24 0 30f
cf25 plate25 0 30f
cf26 plate26 0 30f
cf27 plate27 0 30f
cf28 plate28 0 30f
cf29 plate29 0 30f
cf30 plate30 0 30f
cf31 plate31 0 30f
