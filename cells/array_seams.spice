* array_seams: every seam of the sensor array on a small piece of it, as drawn by layout/column.py: two
* columns of two pixel sites on their readouts (cells/readout.spice), side by side, and a row driver at
* the left of each row. Each driver's outputs drive its row's lines, which cross both columns, so that
* LVS checks each seam: driver to site, site to site in x and y, site to readout, readout to readout.
* Row r's inputs sel<r> and selb<r>; rst, cplb and fon are the drivers' shared buses. snsRC is the plate
* of row R in column C; NAME_C is column C's readout pin NAME. VDDL joins the columns only through the
* readouts' rails. Leaves: cells/pixel_site.spice, cells/readout.spice and theirs, build/cells/rowdrv.spice.
.subckt array_seams sel0 selb0 sel1 selb1 rst cplb fon sns00 sns01 sns10 sns11 tsamp_0 samp_0 b5_0 b4_0
+ b3_0 b2_0 b1_0 b0_0 cclk_0 col_en_0 cmp_0 vcm_0 ibias_0 tsamp_1 samp_1 b5_1 b4_1 b3_1 b2_1 b1_1 b0_1
+ cclk_1 col_en_1 cmp_1 vcm_1 ibias_1 VDDA VDDL VSS

* --- the row drivers (rst cplb sel selb fon rst_k cplb_k selb_k VDDA VSS)
xd0 rst cplb sel0 selb0 fon rst_0 cplb_0 selb_0 VDDA VSS rowdrv
xd1 rst cplb sel1 selb1 fon rst_1 cplb_1 selb_1 VDDA VSS rowdrv
* --- the sites (sns col fb vbp rst cplb selb VDDA VSS), row r column c; fb is col (unity gain)
xs00 sns00 col_0 col_0 vbp_0 rst_0 cplb_0 selb_0 VDDA VSS pixel_site
xs01 sns01 col_1 col_1 vbp_1 rst_0 cplb_0 selb_0 VDDA VSS pixel_site
xs10 sns10 col_0 col_0 vbp_0 rst_1 cplb_1 selb_1 VDDA VSS pixel_site
xs11 sns11 col_1 col_1 vbp_1 rst_1 cplb_1 selb_1 VDDA VSS pixel_site
* --- the readouts
xro0 col_0 vbp_0 adc_in_0 top_0 tsamp_0 samp_0 b5_0 b4_0 b3_0 b2_0 b1_0
+ b0_0 cclk_0 col_en_0 cmp_0 vcm_0 ibias_0 VDDA VDDL VSS readout
xro1 col_1 vbp_1 adc_in_1 top_1 tsamp_1 samp_1 b5_1 b4_1 b3_1 b2_1 b1_1
+ b0_1 cclk_1 col_en_1 cmp_1 vcm_1 ibias_1 VDDA VDDL VSS readout
.ends array_seams
