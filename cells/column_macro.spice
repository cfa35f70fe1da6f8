* column_macro: one column of the array on the 50 um pitch, as drawn by layout/column.py: 32 pixel sites
* abutted in y above the readout (layout/readout.py: colbias, adc_core and the column's own ten level
* shifters). Row k's lines rstk, cplbk and selbk cross the column on the site's Metal2 tracks and reach both
* side edges, so that the row drivers or a neighbouring column abutted on either side continue them; snsk
* is row k's sense plate (TopMetal2, the finger's side). tsamp, samp, b5..b0, cclk and col_en are the
* shifters' VDDL-level inputs and cmp the comparator's VDDL-level output, all on the bottom edge.
* The follower's fb bus joins the column line in the readout (unity gain), so both are col here; col,
* adc_in, top and tsamp_h (the sampling switch's gate) are labelled inside the drawing for probing, not ports.
* The bottom-edge pins and the supplies come first: ngspice puts a parameter's value in place of a node
* that stands 100th or later on an instance line and bears that parameter's name (VDDL, with .param vddl
* in every deck), and the net floats; the rows' pins, which bear no parameter's name, come after them.
* Leaves: cells/pixel_site.spice, build/cells/colbias.spice, cells/adc_core.spice, build/cells/lshift.spice.
.subckt column_macro tsamp samp b5 b4 b3 b2 b1 b0 cclk col_en cmp vcm ibias VDDA VDDL VSS rst0 rst1
+ rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 rst16 rst17 rst18
+ rst19 rst20 rst21 rst22 rst23 rst24 rst25 rst26 rst27 rst28 rst29 rst30 rst31 cplb0 cplb1 cplb2
+ cplb3 cplb4 cplb5 cplb6 cplb7 cplb8 cplb9 cplb10 cplb11 cplb12 cplb13 cplb14 cplb15 cplb16 cplb17
+ cplb18 cplb19 cplb20 cplb21 cplb22 cplb23 cplb24 cplb25 cplb26 cplb27 cplb28 cplb29 cplb30 cplb31
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14
+ selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28
+ selb29 selb30 selb31 sns0 sns1 sns2 sns3 sns4 sns5 sns6 sns7 sns8 sns9 sns10 sns11 sns12 sns13
+ sns14 sns15 sns16 sns17 sns18 sns19 sns20 sns21 sns22 sns23 sns24 sns25 sns26 sns27 sns28 sns29
+ sns30 sns31

* --- 32 pixel sites, row 0 the lowest, next to the readout
xs0 sns0 col col vbp rst0 cplb0 selb0 VDDA VSS pixel_site
xs1 sns1 col col vbp rst1 cplb1 selb1 VDDA VSS pixel_site
xs2 sns2 col col vbp rst2 cplb2 selb2 VDDA VSS pixel_site
xs3 sns3 col col vbp rst3 cplb3 selb3 VDDA VSS pixel_site
xs4 sns4 col col vbp rst4 cplb4 selb4 VDDA VSS pixel_site
xs5 sns5 col col vbp rst5 cplb5 selb5 VDDA VSS pixel_site
xs6 sns6 col col vbp rst6 cplb6 selb6 VDDA VSS pixel_site
xs7 sns7 col col vbp rst7 cplb7 selb7 VDDA VSS pixel_site
xs8 sns8 col col vbp rst8 cplb8 selb8 VDDA VSS pixel_site
xs9 sns9 col col vbp rst9 cplb9 selb9 VDDA VSS pixel_site
xs10 sns10 col col vbp rst10 cplb10 selb10 VDDA VSS pixel_site
xs11 sns11 col col vbp rst11 cplb11 selb11 VDDA VSS pixel_site
xs12 sns12 col col vbp rst12 cplb12 selb12 VDDA VSS pixel_site
xs13 sns13 col col vbp rst13 cplb13 selb13 VDDA VSS pixel_site
xs14 sns14 col col vbp rst14 cplb14 selb14 VDDA VSS pixel_site
xs15 sns15 col col vbp rst15 cplb15 selb15 VDDA VSS pixel_site
xs16 sns16 col col vbp rst16 cplb16 selb16 VDDA VSS pixel_site
xs17 sns17 col col vbp rst17 cplb17 selb17 VDDA VSS pixel_site
xs18 sns18 col col vbp rst18 cplb18 selb18 VDDA VSS pixel_site
xs19 sns19 col col vbp rst19 cplb19 selb19 VDDA VSS pixel_site
xs20 sns20 col col vbp rst20 cplb20 selb20 VDDA VSS pixel_site
xs21 sns21 col col vbp rst21 cplb21 selb21 VDDA VSS pixel_site
xs22 sns22 col col vbp rst22 cplb22 selb22 VDDA VSS pixel_site
xs23 sns23 col col vbp rst23 cplb23 selb23 VDDA VSS pixel_site
xs24 sns24 col col vbp rst24 cplb24 selb24 VDDA VSS pixel_site
xs25 sns25 col col vbp rst25 cplb25 selb25 VDDA VSS pixel_site
xs26 sns26 col col vbp rst26 cplb26 selb26 VDDA VSS pixel_site
xs27 sns27 col col vbp rst27 cplb27 selb27 VDDA VSS pixel_site
xs28 sns28 col col vbp rst28 cplb28 selb28 VDDA VSS pixel_site
xs29 sns29 col col vbp rst29 cplb29 selb29 VDDA VSS pixel_site
xs30 sns30 col col vbp rst30 cplb30 selb30 VDDA VSS pixel_site
xs31 sns31 col col vbp rst31 cplb31 selb31 VDDA VSS pixel_site

* --- the readout: the column bias, the ADC core, and one shifter a control of the core (in out outb VDDL
* VDDA VSS); cclk's complement is not used
xcb vbp ibias VDDA VSS colbias
xadc col adc_in top vcm en enb samp_h sampb_h tsamp_h tsampb_h b5_h b4_h b3_h b2_h b1_h b0_h
+ bb5_h bb4_h bb3_h bb2_h bb1_h bb0_h cclk_h cmp VDDA VDDL VSS adc_core
xls_tsamp tsamp tsamp_h tsampb_h VDDL VDDA VSS lshift
xls_samp samp samp_h sampb_h VDDL VDDA VSS lshift
xls_b5 b5 b5_h bb5_h VDDL VDDA VSS lshift
xls_b4 b4 b4_h bb4_h VDDL VDDA VSS lshift
xls_b3 b3 b3_h bb3_h VDDL VDDA VSS lshift
xls_b2 b2 b2_h bb2_h VDDL VDDA VSS lshift
xls_b1 b1 b1_h bb1_h VDDL VDDA VSS lshift
xls_b0 b0 b0_h bb0_h VDDL VDDA VSS lshift
xls_cclk cclk cclk_h cclkb_h VDDL VDDA VSS lshift
xls_col_en col_en en enb VDDL VDDA VSS lshift
.ends column_macro
