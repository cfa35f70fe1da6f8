* tile: 2 x 2 pixel sites (100 x 100 um), as drawn by layout/tile.py. Site (r, c) sits at
* x = 50c, y = 50r um; it takes row r's lines (rst, cplb, selb) and column c's buses (col, fb, vbp).
* VDDA and VSS join across the tile through the site's rails.
.subckt tile sns00 sns01 sns10 sns11 col0 col1 fb0 fb1 vbp0 vbp1 rst0 rst1 cplb0 cplb1 selb0 selb1 VDDA VSS
xs00 sns00 col0 fb0 vbp0 rst0 cplb0 selb0 VDDA VSS pixel_site
xs01 sns01 col1 fb1 vbp1 rst0 cplb0 selb0 VDDA VSS pixel_site
xs10 sns10 col0 fb0 vbp0 rst1 cplb1 selb1 VDDA VSS pixel_site
xs11 sns11 col1 fb1 vbp1 rst1 cplb1 selb1 VDDA VSS pixel_site
.ends tile
