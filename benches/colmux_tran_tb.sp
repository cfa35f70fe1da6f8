colmux_tran bench: charge injection onto 320 fF when the mux opens
vdda VDDA 0 {vdd}
* two TGs held at 0.3 and 0.5 VDDA (the sense-node signal spans ~0.17..0.49 VDDA);
* source = the follower's closed-loop output, ~1 kOhm (estimate); b = DAC bottom plates + wiring,
* ~320 fF (estimate). en/enb through 1 kOhm with 1 ns edges (from the col_en shifter); both fall/rise at 50 ns
vt1 s_t1 0 '0.3*vdd'
vt2 s_t2 0 '0.5*vdd'
rt1 s_t1 t1 1k
rt2 s_t2 t2 1k
vtn s_tn 0 pulse({vdd} 0 50n 1n 1n 1u 2u)
vtp s_tp 0 pulse(0 {vdd} 50n 1n 1n 1u 2u)
rtn s_tn tn 1k
rtp s_tp tp 1k
x2 t1 u1 tn tp VDDA 0 colmux
x3 t2 u2 tn tp VDDA 0 colmux
cu1 u1 0 320f
cu2 u2 0 320f
.tran 0.05n 100n
.meas tran u1a find v(u1) at=48n
.meas tran u1b find v(u1) at=95n
.meas tran u2a find v(u2) at=48n
.meas tran u2b find v(u2) at=95n
.meas tran inj_mv param='max(abs(u1b-u1a),abs(u2b-u2a))*1e3'
.end
