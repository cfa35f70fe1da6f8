follower transient: settling of a 0 to 0.49 VDDA step into 1 pF, tail current, unselected current, input range
vdda VDDA 0 {vdd}
ib ibias 0 10u
rib ibias 0 1g
xb vbp ibias VDDA 0 colbias
* follower A (under test) on its own supply VDDA_A, selected; input steps 0 -> 0.49 VDDA at 300 ns
* (2 ns edge) through 1 kOhm
vdd_a VDDA_A 0 {vdd}
vsela s_sela 0 0
rsela s_sela sela 1k
vina s_ina 0 pwl(0 0 300n 0 302n {0.49*vdd})
rina s_ina ina 1k
xa ina col col vbp sela VDDA_A 0 follower
* load estimate on the column, 1.0 pF: column line ~300 fF, mux ~50 fF, 24 unselected followers'
* outputs ~0.3 pF, DAC bottom plates ~320 fF (kit-free estimate)
ccol col 0 1p
* follower B: an unselected follower on the same column (selb high, input held at VSS by its pixel's
* reset), on its own supply VDDA_B; vcolb is an ammeter between the column and its output
vdd_b VDDA_B 0 {vdd}
vselb s_selb 0 {vdd}
rselb s_selb selbb 1k
vinb s_inb 0 0
rinb s_inb inb 1k
vcolb col colb 0
xbb inb colb colb vbp selbb VDDA_B 0 follower
* followers C and D: input range, static inputs at 0.3 and 0.58 VDDA, own supplies, 1 pF each
vdd_c VDDA_C 0 {vdd}
vinc s_inc 0 {0.3*vdd}
rinc s_inc inc 1k
xc inc outc outc vbp sela VDDA_C 0 follower
cc outc 0 1p
vdd_d VDDA_D 0 {vdd}
vind s_ind 0 {0.58*vdd}
rind s_ind ind 1k
xd ind outd outd vbp sela VDDA_D 0 follower
cd outd 0 1p
.tran 0.5n 1500n
.meas tran ia avg i(vdd_a) from=1300n to=1500n
.meas tran ib_off avg i(vdd_b) from=1000n to=1500n
.meas tran icol_off avg i(vcolb) from=1000n to=1500n
.meas tran ic avg i(vdd_c) from=1000n to=1500n
.meas tran id avg i(vdd_d) from=1000n to=1500n
.meas tran vfin find v(col) at=1500n
.meas tran vpk max v(col) from=300n to=1500n
.meas tran tail_ua param='-ia*1e6'
.meas tran off_na param='abs(ib_off)*1e9'
.meas tran offcol_na param='abs(icol_off)*1e9'
* the unselected follower's whole current: from its supply and from the column line
.meas tran unsel_na param='(abs(ib_off)+abs(icol_off))*1e9'
.meas tran tail_hi_pct param='100*id/ic'
.meas tran overshoot_mv param='(vpk-vfin)*1000'
* input-referred offset of follower C at 0.3 VDDA (systematic part plus, with --samples, mismatch)
.meas tran voc avg v(outc) from=1000n to=1500n
.meas tran vic avg v(inc) from=1000n to=1500n
.meas tran offset_mv param='(voc-vic)*1000'
* settling: last time v(col) is outside vfin -/+ VDDA/128 (computed below from the run's vectors,
* VDDA read from the supply node since parameters are not visible inside .control; the block runs
* the analysis itself and quits, so the deck's .meas lines are evaluated once)
.control
run
meas tran vf find v(col) at=1500n
meas tran vd find v(VDDA) at=1500n
let lo = vf - vd/128
let hi = vf + vd/128
meas tran tlo when v(col)=$&lo cross=last
let tset = tlo
let vmx = vecmax(v(col))
if vmx > hi
  meas tran thi when v(col)=$&hi cross=last
  if thi > tset
    let tset = thi
  end
end
let settle_ns = (tset - 300e-9)*1e9
print settle_ns
quit
.endc
.end
