pixel bench: charge-redistribution read at Cf = 0 and 60 fF on drawn pixel sites, each read through its follower; droop and switch leakage
* supplies
vdda VDDA 0 {vdd}
* bias: colbias fed by a bench 10 uA sink (1 GOhm in parallel as its output resistance)
ib ibias 0 10u
rib ibias 0 1g
xb vbp ibias VDDA 0 colbias
* row controls at hv level through 1 kOhm, 2 ns edges: rst falls at 200 ns, cplb falls 125 ns later
vrst  s_rst  0 pwl(0 {vdd} 200n {vdd} 202n 0)
vcplb s_cplb 0 pwl(0 {vdd} 325n {vdd} 327n 0)
rrst  s_rst  rst  1k
rcplb s_cplb cplb 1k
* the followers are selected from the start (power-up while rst holds sns, as in the read table)
vselb s_selb 0 0
rselb s_selb selb 1k
* pixel A: no finger
xpa snsa cola cola vbp rst cplb selb VDDA 0 pixel_site
* pixel B: finger Cf = 60 fF (bench capacitor, not part of the pixel)
xpb snsb colb colb vbp rst cplb selb VDDA 0 pixel_site
cfb snsb 0 60f
* follower load estimate, 1.0 pF each: column line ~300 fF, mux ~50 fF, 24 unselected followers'
* outputs ~0.3 pF, DAC bottom plates ~320 fF (kit-free estimate)
cla cola 0 1p
clb colb 0 1p
* pixel C: leakage probe. sns held at 0.5 VDDA (its read level at Cf = 0) by a bench source through
* an ammeter, rst low, cplb low (cpl at VDDA): the current into sns is the switch's (and junctions') leakage
vlk s_lk 0 {0.5*vdd}
vamp s_lk snsc 0
vrstc s_rstc 0 0
rrstc s_rstc rstc 1k
vcplc s_cplc 0 0
rcplc s_cplc cplc 1k
* its follower powered down (selb at VDDA), its output on a column load of its own
xpc snsc colc colc vbp rstc cplc VDDA VDDA 0 pixel_site
clc colc 0 1p
.tran 1n 2500n
* sense-node levels 125 ns after cplb's fall (t = 450 ns), injection just before cplb's fall
.meas tran vsa find v(snsa) at=450n
.meas tran vsb find v(snsb) at=450n
.meas tran vinj find v(snsa) at=320n
.meas tran vsa_late find v(snsa) at=2450n
.meas tran ileak avg i(vamp) from=1000n to=2400n
.meas tran v0_rel param='vsa/vdd'
.meas tran v60_rel param='vsb/vdd'
.meas tran span_codes_est param='64*(vsa-vsb)/vdd'
.meas tran droop_lsb param='abs(vsa-vsa_late)/(vdd/64)'
.meas tran inj_mv param='vinj*1000'
.meas tran leak_na param='abs(ileak)*1e9'
.end
