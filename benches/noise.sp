noise: the read's input-referred noise, an estimate from small-signal runs at the read's bias points
* ngspice's devices are silent in transient and it has no periodic noise analysis, so the read's noise is
* put together from terms (measure/noise.py adds them, root sum of squares, at adc_in):
*  1. the selected follower with its load (the column's 31 other sites, colbias, adc_core with its mux on
*     and its DAC's bottom plates sampling), .noise at adc_in from 10 Hz to 10 GHz, far past the
*     follower's bandwidth (the sample at the top plate's opening holds the whole band folded onto it);
*     the shares of the sites and colbias are kept. The mux's and the DAC's switches are passive: what the
*     array holds of their noise is the sampling network's kT/C, term 3;
*  2. the sense node's reset opening, kT/C0 with C0 the sense node's whole capacitance at 0 fF, through
*     the follower's gain (C0 from a 1 A AC current into sns, as benches/tile_read.sp; the gain from .ac);
*  3. the DAC's top-plate opening, kT/C_top, referred to the input by 1/att (C_top from a 1 A AC current
*     into top with its switch open; att = top/adc_in with it open, the bottom plates sampling);
*  4. the comparator's input pair at the start of its evaluation, .noise of a copy of the pair, integrated
*     up to 1/(2 t_int), t_int the evaluation's integration time (below), referred by 1/att;
*  5. the comparator's hold capacitors, sampled at each decision when its input switches open, kT/C on
*     each side (C from a 1 A AC current into each input of a comparator in its reset phase), by 1/att.
* Term 5's capacitances and t_int come from the comparator cell alone (xcmpa, its schematic) beside the
* column: t_int needs its inner nodes, which an extracted adc_core would not keep by name.
* No KLU: it breaks .noise. The temperature is the corner's.

vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* --- the selected site at its sensing bias: sns at 0.49 VDDA (its level at 0 fF), reset switch off (rst
* low), coupling plate at VDDA (cplb low), follower on (selb low). rsns (noiseless) is 1 GOhm for the
* capacitance and gain probes, 1 mOhm for the noise run.
vsns sns_src 0 {0.49*vdd} ac 0
rsns sns_src sns 1m noisy=0
isns 0 sns dc 0 ac 0
xsa sns col col vbp 0 0 0 VDDA 0 pixel_site

* the 31 other rows of the column: pixel sites held in reset, followers powered down
xs1 s1 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs2 s2 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs3 s3 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs4 s4 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs5 s5 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs6 s6 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs7 s7 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs8 s8 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs9 s9 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs10 s10 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs11 s11 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs12 s12 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs13 s13 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs14 s14 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs15 s15 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs16 s16 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs17 s17 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs18 s18 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs19 s19 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs20 s20 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs21 s21 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs22 s22 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs23 s23 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs24 s24 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs25 s25 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs26 s26 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs27 s27 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs28 s28 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs29 s29 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs30 s30 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site
xs31 s31 col col vbp VDDA VDDA VDDA VDDA 0 pixel_site

* bias: bench current sink, 10 uA with 100 MOhm (as benches/hold.sp)
xcb vbp ibias VDDA 0 colbias
iib ibias 0 10u
rib ibias 0 100meg

* --- adc_core: mux on, DAC sampling (samp, tsamp high; b = 0), comparator in its reset phase (cclk low).
* Controls straight from sources: a DC state, and no resistor noise on the switches' gates. vts and vtsb
* opens the top switch for the top plate's probes; tsampb = VDDA - tsamp (a noiseless controlled source).
vts tsamp 0 {vdd}
etsb tsampb 0 VDDA tsamp 1
xadc col adc_in top vcm VDDA 0 VDDA 0 tsamp tsampb 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA
+ 0 cmp VDDA VDDL 0 adc_core
* the logic's input on cmp (a kit buffer's gate)
xrxc cmp_rx cmp VDDL 0 sg13g2_buf_1
* top-plate common mode as in the column: a bench reference at VDDA/2, 500 ohm, 5 pF
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 500
cvcm vcm 0 5p
* the top plate's DC level while its switch is open: 1 GOhm to vcm, noiseless (the top switch's own
* sampled noise is term 3); 1 A into top for its capacitance
rtop top vcm 1g noisy=0
itop 0 top dc 0 ac 0

* --- a copy of the comparator's input pair at the start of its evaluation: sizes as M1, M2 (input pair)
* and M0 (tail) of cells/comparator.sch (tests/test_noise.py checks that they stay equal). The tail's
* gate at VDDA (cke high), the gates at the evaluation's common mode (both hold capacitors at vcm), the
* drains at VDDA, their precharge level when the evaluation starts, through 0 V sources; v(pair_out) =
* i(vd1) - i(vd2) in V per A, from noiseless controlled sources. The input (vgp, ac) is inp - inn.
vgp pair_gp 0 {vdd/2} ac 0
vgn pair_gn 0 {vdd/2}
xp1 pair_d1 pair_gp pair_cs 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xp2 pair_d2 pair_gn pair_cs 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
xp0 pair_cs VDDA 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
vd1 VDDA pair_d1 0
vd2 VDDA pair_d2 0
hd1 pair_h1 0 vd1 1
hd2 pair_out pair_h1 vd2 -1

* --- the comparator alone, for its integration time and its inputs' capacitance: inp at VDDA/2, inn
* 1 mV below (held by sources through 1 kOhm, as the top plate and vcm hold them within a decision),
* clk at VDDA levels with 0.2 ns edges, high from 1 ns. t_int: from cke's rise through VDDA/2 (the
* evaluation's start) until the first of o1, o2 has fallen 0.5 V, about the hv PMOS latch's threshold
* (where regeneration takes over). Both inputs' capacitance probes run with clk low.
vcpi cpi_src 0 {vdd/2}
rcpi cpi_src cpi 1k
vcni cni_src 0 {vdd/2-1m}
rcni cni_src cni 1k
icpi 0 cpi dc 0 ac 0
icni 0 cni dc 0 ac 0
vck cck 0 pulse(0 {vdd} 1n 0.2n 0.2n 40n 100n)
xcmpa cpi cni cck cmpa VDDA VDDL 0 comparator
ccmpa cmpa 0 2f

.control
set wr_singlescale
set wr_vecnames
* Each analysis below solves the operating point again: six of them, most of the CPU.
* (a) the top switch closed, sns and the comparator's inn driven by 1 A AC currents (1 GOhm drives):
* the sense node's whole capacitance C0, the follower's gain to adc_in (at 1 MHz, well inside its
* bandwidth), and the comparator's inn capacitance in its reset phase. The comparator alone shares
* only ideal supplies with the rest, so the two probes do not see each other.
alter rsns = 1e9
alter rcni = 1e9
alter @isns[acmag] = 1
alter @icni[acmag] = 1
ac lin 1 1meg 1meg
let c0_ff = -1e15/(2*pi*1e6*imag(v(sns)))
let fol_gain = real(v(adc_in)/v(sns))
let chold_n_ff = -1e15/(2*pi*1e6*imag(v(cni)))
echo "c0_ff = $&c0_ff" > noise_terms.txt
echo "fol_gain = $&fol_gain" >> noise_terms.txt
echo "chold_n_ff = $&chold_n_ff" >> noise_terms.txt
alter @icni[acmag] = 0
alter rcni = 1e3
* (b) 1: the noise at adc_in in the sampling state, sns driven without noise, with each noise source's
* integrated share (the last 1: pts_per_summary); measure/noise.py keeps the shares of the column's
* sites and colbias, the follower's side (the mux's and the DAC's switches sample as kT/C, term 3)
alter @isns[acmag] = 0
alter rsns = 1e-3
noise v(adc_in) vsns dec 20 10 10g 1
print all > noise_shares.txt
alter rsns = 1e9
alter @isns[acmag] = 1
* (c) the top switch open (top held at vcm by 1 GOhm), sns still driven: att = top/adc_in, and the
* comparator's inp capacitance in its reset phase
alter vts dc = 0
alter rcpi = 1e9
alter @icpi[acmag] = 1
ac lin 1 1meg 1meg
let att = real(v(top)/v(adc_in))
let chold_p_ff = -1e15/(2*pi*1e6*imag(v(cpi)))
echo "att = $&att" >> noise_terms.txt
echo "chold_p_ff = $&chold_p_ff" >> noise_terms.txt
alter @isns[acmag] = 0
alter @icpi[acmag] = 0
alter rcpi = 1e3
* (d) 3: the top plate's whole capacitance, its switch open, the bottom plates on adc_in
alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let ctop_ff = -1e15/(2*pi*1e6*imag(v(top)))
echo "ctop_ff = $&ctop_ff" >> noise_terms.txt
alter @itop[acmag] = 0
* (e) 4: the pair's input-referred noise
noise v(pair_out) vgp dec 20 10 100g
setplot previous
wrdata noise_pair.dat inoise_spectrum
* (f) the comparator's integration time: clk rises at 1 ns; 3 ns hold the integration and the latch's start
tran 10p 3n
wrdata noise_cmp_tran.dat v(cck) v(xcmpa.cke) v(xcmpa.o1) v(xcmpa.o2)
* the simulation's CPU seconds, for the record of bench times
rusage time
quit
.endc
.end
