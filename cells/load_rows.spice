* load_rows6: six rows of the column that are not read. Each is a pixel site held in reset by its row
* driver's idle levels (rst and cplb high: the sense node and the coupling plate at VSS) with its
* follower powered down (selb high); its follower's output and fb load the column line as a real row's
* do, and its tail gate the vbp line. sns0..sns5 are the rows' sense plates, where a bench may put a finger.
.subckt load_rows6 sns0 sns1 sns2 sns3 sns4 sns5 col vbp VDDA VSS
x0 sns0 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
x1 sns1 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
x2 sns2 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
x3 sns3 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
x4 sns4 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
x5 sns5 col col vbp VDDA VDDA VDDA VDDA VSS pixel_site
.ends load_rows6
