noise: the read's input-referred noise, an estimate from small-signal runs at the read's bias points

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
xl0 s2 s3 s4 s5 s6 s7 col vbp VDDA 0 load_rows6
xl1 s8 s9 s10 s11 s12 s13 col vbp VDDA 0 load_rows6
xl2 s14 s15 s16 s17 s18 s19 col vbp VDDA 0 load_rows6
xl3 s20 s21 s22 s23 s24 s25 col vbp VDDA 0 load_rows6
xl4 s26 s27 s28 s29 s30 s31 col vbp VDDA 0 load_rows6
.include ../cells/load_rows.spice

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

* --- the comparator alone (its schematic: t_int needs its inner nodes, which an extracted adc_core would
* not keep by name), for its integration time and its inputs' capacitance: inp at VDDA/2, inn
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

* No KLU: it breaks .noise. The temperature is the corner's.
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
