colbias bench: one follower's tail current from a 10 uA ibias (ratio ~2), and the kick on vbp when it powers up
vdda VDDA 0 {vdd}
* ibias: a bench 10 uA sink with 1 GOhm in parallel; vib is an ammeter in the pin
vib ibias nib 0
ib nib 0 10u
rib nib 0 1g
xb vbp ibias VDDA 0 colbias
* vbp line wire estimate ~100 fF (1.6 mm of Metal3 along the column at ~0.06 fF/um, kit-free); the other
* 31 followers' tail gates (~0.2 pF each) are left out: they only add decoupling to the line
cvbp vbp 0 100f
* the follower as drawn: one pixel site on its own supply VDDA_F (its current is the tail, the pixel's
* switches draw none), fb tied to col; the sense plate held at 0.3 VDDA through 1 kOhm with rst low (MN1
* off) and cplb high (the coupling plate at VSS); powered up at 300 ns (selb falls, 2 ns edge, through 1 kOhm)
vddf VDDA_F 0 {vdd}
vin s_in 0 {0.3*vdd}
rin s_in sns 1k
vrst rst 0 0
vcplb s_cplb 0 {vdd}
rcplb s_cplb cplb 1k
vsel s_sel 0 pwl(0 {vdd} 300n {vdd} 302n 0)
rsel s_sel selb 1k
xs sns out out vbp rst cplb selb VDDA_F 0 pixel_site
* load estimate 1.0 pF: column line ~300 fF, mux ~50 fF, 24 unselected followers ~0.3 pF, DAC ~320 fF
cl out 0 1p
.meas tran vb0 find v(vbp) at=290n
.meas tran vbmax max v(vbp) from=300n to=1500n
.meas tran vbmin min v(vbp) from=300n to=1500n
.meas tran itf avg i(vddf) from=1300n to=1500n
.meas tran it1 avg i(vddf) from=540n to=560n
.meas tran ibs avg i(vib) from=1300n to=1500n
.meas tran tail_ua param='-itf*1e6'
.meas tran ibias_ua param='ibs*1e6'
.meas tran ratio param='-itf/ibs'
.meas tran kick_mv param='max(vbmax-vb0, vb0-vbmin)*1000'
.meas tran tail_1t_pct param='100*it1/itf'
.control
tran 0.5n 1500n
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
