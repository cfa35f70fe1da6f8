follower loop gain (.ac) at inputs of 0.3 and 0.5 VDDA, into 1 pF
* Here fb is tied to out (unity gain, as in the column); the loop gain is taken from the closed-loop
* response, T = H/(1-H) = v(out)/v(in,out); benches/follower_ac.sp opens the loop at the port fb
* (exact for the unity-feedback loop; checked against a 1 GH / 1 F break on an open copy of the OTA:
* GBW and PM agree within 1 %, DC gain within 3 dB). e1/e2 are measurement elements: the error in - out.
vdda VDDA 0 {vdd}
ib ibias 0 10u
rib ibias 0 1g
xb vbp ibias VDDA 0 colbias
vselb s_selb 0 0
rselb s_selb selb 1k
* follower 1, input at 0.3 VDDA (+ AC)
vi1 s_in1 0 dc {0.3*vdd} ac 1
ri1 s_in1 in1 1k
x1 in1 out1 out1 vbp selb VDDA 0 follower
* follower 2, input at 0.5 VDDA (+ AC)
vi2 s_in2 0 dc {0.5*vdd} ac 1
ri2 s_in2 in2 1k
x2 in2 out2 out2 vbp selb VDDA 0 follower
* load estimate, 1.0 pF each: column line ~300 fF, mux ~50 fF, 24 unselected followers' outputs
* ~0.3 pF, DAC bottom plates ~320 fF (kit-free estimate)
cl1 out1 0 1p
cl2 out2 0 1p
e1 err1 0 in1 out1 1
e2 err2 0 in2 out2 1
.ac dec 40 1k 1g
* unity loop gain where |v(out)| = |v(in) - v(out)|; phase of T = vp(out) - vp(err)
.meas ac f1 when v(out1)=v(err1)
.meas ac f2 when v(out2)=v(err2)
.meas ac po1 find vp(out1) when v(out1)=v(err1)
.meas ac pe1 find vp(err1) when v(out1)=v(err1)
.meas ac po2 find vp(out2) when v(out2)=v(err2)
.meas ac pe2 find vp(err2) when v(out2)=v(err2)
.meas ac go1 find vdb(out1) at=1k
.meas ac ge1 find vdb(err1) at=1k
.meas ac go2 find vdb(out2) at=1k
.meas ac ge2 find vdb(err2) at=1k
.meas ac gbw_mhz param='min(f1,f2)/1e6'
.meas ac pm_deg param='180+min(po1-pe1,po2-pe2)*180/3.14159265'
.meas ac dc_gain_db param='min(go1-ge1,go2-ge2)'
.meas ac gbw_03_mhz param='f1/1e6'
.meas ac gbw_05_mhz param='f2/1e6'
.meas ac pm_03_deg param='180+(po1-pe1)*180/3.14159265'
.meas ac pm_05_deg param='180+(po2-pe2)*180/3.14159265'
.end
