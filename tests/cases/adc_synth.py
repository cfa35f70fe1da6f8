"""Self-made tables of the ADC core's bench (benches/adc_read.sp): eight back-to-back reads of an ideal SAR
whose top plate sits at vcm + att*(trial - vsample) + e and whose comparator (inp = vcm, inn = top) decides
1 when vcm - top exceeds t_c. Built on the column's synthetic reads (synth.column_table)."""
import numpy as np

import synth

PERIOD = synth.PERIOD


def sar(vsample, lsb, att, e, t_c, drift=0.0):
    """[(trial, top - vcm, decision)] of the six decisions, and N. drift: added to e at each decision k, times k."""
    trial, made = 32, []
    for k in range(6):
        y = att * (trial * lsb - vsample) + e + drift * k
        bit = int(-y > t_c)
        made.append((trial, y, bit))
        if not bit:
            trial &= ~(1 << (5 - k))
        if k < 5:
            trial |= 1 << (4 - k)
    return made, trial


def adc_table(volts, vdd=3.3, vddl=1.2, att=0.9, e=-2e-3, t_c=1e-3, codes=None, kick=0.0, drift=0.0,
              flip_trial=None, drop_cclk=None, cmp_between=None):
    """The table of len(volts) reads that sample volts.

    codes: the codes the logic gives (default 63 - N from the decisions).
    kick: adc_in moves by kick from 2 ns before to 2 ns after each sampling instant.
    flip_trial: (read, decision): the DAC's drive shows bit 0 flipped at that decision.
    drop_cclk: read whose last evaluation has no cclk pulse.
    cmp_between: (read, decision): cmp sits at VDDL/2 when that decision is taken.
    """
    lsb = vdd / 64
    made = [sar(v, lsb, att, e, t_c, drift) for v in volts]
    if codes is None:
        codes = [63 - n for _, n in made]
    table = synth.column_table(codes, volts, vdd, vddl)
    time = table["time"]
    table["v(tsamp)"] = table.pop("v(xcol.xmac.tsamp_h)")
    adc = table.pop("v(xcol.xmac.adc_in)")
    for k in range(8):
        del table[f"v(plate{k})"]
    del table["i(vdda)"], table["i(vddl)"]
    vcm = np.full_like(time, vdd / 2)
    top = vcm.copy()
    cclk = np.zeros_like(time)
    cmp = np.zeros_like(time)
    bits = np.zeros((6, len(time)))
    for r, (decs, _) in enumerate(made):
        c0 = 625e-9 + r * 8 * PERIOD
        t_s = c0 + 1.5 * PERIOD
        adc[(time >= t_s - 2e-9) & (time <= t_s + 2e-9)] += kick
        for k, (trial, y, bit) in enumerate(decs):
            on = (time >= c0 + (2 + k) * PERIOD) & (time < c0 + (3 + k) * PERIOD)
            top[on] = vdd / 2 + y
            shown = trial ^ 1 if flip_trial == (r, k) else trial
            for i in range(6):
                bits[i, on] = (shown >> i) & 1
            if not (drop_cclk == r and k == 5):
                cclk[(time >= c0 + (2.5 + k) * PERIOD) & (time < c0 + (3 + k) * PERIOD)] = vdd
            held = (time >= c0 + (2.5 + k) * PERIOD + 5e-9) & (time < c0 + (3.5 + k) * PERIOD + 5e-9)
            cmp[held] = vddl / 2 if cmp_between == (r, k) else vddl * bit
    table.update({"v(adc_in)": adc, "v(top)": top, "v(vcm)": vcm, "v(cclk)": cclk, "v(cmp)": cmp})
    for i in range(5, -1, -1):
        table[f"v(bb{i})"] = vdd * (1 - bits[i])
    return table, made
