model_plate: the sense node's coupling step with the follower powered down, at Cf = 0 and 60 fF (Cs and C0 for the model)
* Two pixel sites, A with no finger and B with a 60 fF finger (bench capacitors), each follower powered
* down (selb at VDDA) so that no follower settling moves the floating sense node. Row controls at VDDA
* levels from the bench through 1 kOhm, 2 ns edges (a row driver's output): rst falls at 200 ns, cplb at
* 325 ns (0.5T later, as in a read). The step of each sense node from 3 ns before cplb's fall to 120 ns
* after it is VDDA*Cs/(Cf + C0) (C0 = Cs + Cp with the follower off); measure/model.py solves the two.
vdda VDDA 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 200n {vdd} 202n 0)
rrst rst_src rst 1k
vcpl cpl_src 0 pwl(0 {vdd} 325n {vdd} 327n 0)
rcpl cpl_src cplb 1k
* power-gated followers: selb at VDDA; each output on a column-line stand-in of its own, 1 pF, which
* holds the powered-down follower's output still as the long line would (its 32 sites' bus segments
* alone are about 0.3 pF)
xsa snsa cola cola vbpa rst cplb VDDA VDDA 0 pixel_site
xsb snsb colb colb vbpb rst cplb VDDA VDDA 0 pixel_site
cfb snsb 0 60f
cla cola 0 1p
clb colb 0 1p
* the tail gates of the powered-down followers at VDDA (no current)
vbpa vbpa 0 {vdd}
vbpb vbpb 0 {vdd}
.tran 0.5n 450n 0 2n
.meas tran pre_a find v(snsa) at=322n
.meas tran pre_b find v(snsb) at=322n
.meas tran post_a find v(snsa) at=447n
.meas tran post_b find v(snsb) at=447n
.control
run
rusage time
quit
.endc
.end
