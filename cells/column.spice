.subckt column rst_l cplb_l tsamp_l samp_l b5_l b4_l b3_l b2_l b1_l b0_l cclk_l col_en_l fon_l
+ sel0_l sel1_l sel2_l sel3_l sel4_l sel5_l sel6_l sel7_l cmp
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 plate8 plate9 plate10 plate11 plate12
+ plate13 plate14 plate15 plate16 plate17 plate18 plate19 plate20 plate21 plate22 plate23 plate24
+ plate25 plate26 plate27 plate28 plate29 plate30 plate31 ibias vcm VDDA VDDL VSS

* --- logic to VDDA: a kit buffer (the logic's output drive at the block edge), then a level shifter
xbf_rst   rst_d   rst_l   VDDL VSS sg13g2_buf_1
xbf_cplb  cplb_d  cplb_l  VDDL VSS sg13g2_buf_1
xbf_tsamp tsamp_d tsamp_l VDDL VSS sg13g2_buf_1
xbf_samp  samp_d  samp_l  VDDL VSS sg13g2_buf_1
xbf_b5    b5_d    b5_l    VDDL VSS sg13g2_buf_1
xbf_b4    b4_d    b4_l    VDDL VSS sg13g2_buf_1
xbf_b3    b3_d    b3_l    VDDL VSS sg13g2_buf_1
xbf_b2    b2_d    b2_l    VDDL VSS sg13g2_buf_1
xbf_b1    b1_d    b1_l    VDDL VSS sg13g2_buf_1
xbf_b0    b0_d    b0_l    VDDL VSS sg13g2_buf_1
xbf_cclk  cclk_d  cclk_l  VDDL VSS sg13g2_buf_1
xbf_en    en_d    col_en_l VDDL VSS sg13g2_buf_1
xbf_fon   fon_d   fon_l   VDDL VSS sg13g2_buf_1
xbf_sel0  sel0_d  sel0_l  VDDL VSS sg13g2_buf_1
xbf_sel1  sel1_d  sel1_l  VDDL VSS sg13g2_buf_1
xbf_sel2  sel2_d  sel2_l  VDDL VSS sg13g2_buf_1
xbf_sel3  sel3_d  sel3_l  VDDL VSS sg13g2_buf_1
xbf_sel4  sel4_d  sel4_l  VDDL VSS sg13g2_buf_1
xbf_sel5  sel5_d  sel5_l  VDDL VSS sg13g2_buf_1
xbf_sel6  sel6_d  sel6_l  VDDL VSS sg13g2_buf_1
xbf_sel7  sel7_d  sel7_l  VDDL VSS sg13g2_buf_1

* the row-side shifters (in out outb VDDL VDDA VSS): the shared rst, cplb and fon lines, and one select
* shifter a row, in the row's pitch; the column's own ten shifters are in column_macro's readout
xls_rst   rst_d   rst_h   rstb_h   VDDL VDDA VSS lshift
xls_cplb  cplb_d  cplb_h  cplbb_h  VDDL VDDA VSS lshift
xls_fon   fon_d   fon_h   fonb_h   VDDL VDDA VSS lshift
xls_sel0  sel0_d  sel0_h  sel0b_h  VDDL VDDA VSS lshift
xls_sel1  sel1_d  sel1_h  sel1b_h  VDDL VDDA VSS lshift
xls_sel2  sel2_d  sel2_h  sel2b_h  VDDL VDDA VSS lshift
xls_sel3  sel3_d  sel3_h  sel3b_h  VDDL VDDA VSS lshift
xls_sel4  sel4_d  sel4_h  sel4b_h  VDDL VDDA VSS lshift
xls_sel5  sel5_d  sel5_h  sel5b_h  VDDL VDDA VSS lshift
xls_sel6  sel6_d  sel6_h  sel6b_h  VDDL VDDA VSS lshift
xls_sel7  sel7_d  sel7_h  sel7b_h  VDDL VDDA VSS lshift

* --- the row drivers of the 8 active rows (rst cplb sel selb fon rst_k cplb_k selb_k); each row's follower
* is powered while its row is selected and fon is high
xrd0 rst_h cplb_h sel0_h sel0b_h fon_h rst_k0 cplb_k0 selb_k0 VDDA VSS rowdrv
xrd1 rst_h cplb_h sel1_h sel1b_h fon_h rst_k1 cplb_k1 selb_k1 VDDA VSS rowdrv
xrd2 rst_h cplb_h sel2_h sel2b_h fon_h rst_k2 cplb_k2 selb_k2 VDDA VSS rowdrv
xrd3 rst_h cplb_h sel3_h sel3b_h fon_h rst_k3 cplb_k3 selb_k3 VDDA VSS rowdrv
xrd4 rst_h cplb_h sel4_h sel4b_h fon_h rst_k4 cplb_k4 selb_k4 VDDA VSS rowdrv
xrd5 rst_h cplb_h sel5_h sel5b_h fon_h rst_k5 cplb_k5 selb_k5 VDDA VSS rowdrv
xrd6 rst_h cplb_h sel6_h sel6b_h fon_h rst_k6 cplb_k6 selb_k6 VDDA VSS rowdrv
xrd7 rst_h cplb_h sel7_h sel7b_h fon_h rst_k7 cplb_k7 selb_k7 VDDA VSS rowdrv

* --- the column as drawn (cells/column_macro.spice): 32 pixel sites above the readout (colbias, adc_core,
* the column's ten shifters). Rows 0..7 come from the drivers above; the other 24 rows' lines are held at
* their idle levels (rst and cplb high: the sense node and the coupling plate at VSS; selb high: the
* follower powered down), so their sites load col and vbp as real unread rows do
xmac tsamp_d samp_d b5_d b4_d b3_d b2_d b1_d b0_d cclk_d en_d cmp vcm ibias VDDA VDDL VSS rst_k0
+ rst_k1 rst_k2 rst_k3 rst_k4 rst_k5 rst_k6 rst_k7 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA cplb_k0 cplb_k1 cplb_k2
+ cplb_k3 cplb_k4 cplb_k5 cplb_k6 cplb_k7 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA selb_k0 selb_k1 selb_k2 selb_k3
+ selb_k4 selb_k5 selb_k6 selb_k7 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA plate0 plate1 plate2 plate3 plate4 plate5
+ plate6 plate7 plate8 plate9 plate10 plate11 plate12 plate13 plate14 plate15 plate16 plate17
+ plate18 plate19 plate20 plate21 plate22 plate23 plate24 plate25 plate26 plate27 plate28 plate29
+ plate30 plate31 column_macro

* --- wire-load estimates (kit-free). The column line, fb and vbp are the 32 stacked sites' own bus
* segments (1.6 mm at a 50 um pitch), held by each site's extraction; adc_in and the DAC's wiring are
* adc_core's own; no estimate is added for them.
* The shared rst, cplb and fon lines run down the strip of row drivers, each driver holding its own
* 50 um segment; the 8 drivers simulated here carry theirs in their extraction. The other 24 rows'
* segments and inputs, from one extracted row driver, unselected, at typ (rst 12.1, cplb 9.5 and fon
* 10.2 fF a row): 24 times that.
crst   rst_h  VSS 290f
ccplb  cplb_h VSS 228f
cfon   fon_h  VSS 245f
.ends column
