"""Figures of the ADC core's conversions (benches/adc_read.sp): each conversion's code against the voltage
that the core sampled, and the shift of its decision threshold.

Each read is found as the column's reads are (measure/reads.py): c0 at samp's rise, the sampling instant at
tsamp's fall through VDDA/2, the code inside the done pulse. LSB = VDDA/64, and the ideal code of a read is
63 - floor(vsample/LSB), vsample being adc_in at the sampling instant.

    conv_error_lsb = max over the reads of |code - ideal code|

The six decisions of a read come at the six rises of cclk (through VDDA/2) between c0 and done. For each
decision k the table gives, 1 ns before cclk's rise, the top plate against the common mode, y_k = top - vcm,
and the trial code B_k from the DAC's drive (bit i on while bb_i is below VDDA/2); the decision d_k is cmp
at the next rise of clk (through VDDL/2), where the SAR control takes it. Trial levels are x_k = B_k*LSB.
The trial codes must follow the SAR from the decisions (B_0 = 32; each next trial keeps or drops the bit
on trial as d_k says, and sets the next bit), or the table is refused.

A charge-redistribution DAC puts its top plate at

    y_k = att*(x_k - vsample) + e_k

with att = C_array/(C_array + C_top_parasitic) and e_k what the plate gains besides: the top switch's
charge at its opening, the difference between adc_in at the sampling instant and the charge that was
held, the comparator's kickback and the charge its hold capacitor brings back, any weight error. att is
fitted per run, through the origin, from the plate's steps between successive decisions of a read
(dy = att*dx: vsample and a constant e cancel). The comparator (inp = vcm, inn = top) decides 1 when
u_k = vcm - top = -y_k exceeds its in-circuit threshold t_c, so a read decides 1 when

    vsample > x_k + (e_k + t_c)/att

and the decision threshold, referred to the input, is shifted from the trial level by (e_k + t_c)/att.
t_c is bracketed from the decisions' (u_k, d_k) pairs: sorted by u, the split that leaves the fewest
decisions on the wrong side, halfway between the two u on either side of it (the bracket is printed,
with the number of decisions left on the wrong side: a comparator whose decisions depend on more than u
shows there). Printed, in mV:

    top_shift_mv = mean(e_k)/att over every decision of every read (and its least and largest,
                   top_shift_min_mv and top_shift_max_mv)
    cmp_shift_mv = t_c/att
    thr_shift_mv = top_shift_mv + cmp_shift_mv
    sample_kick_mv = mean over the reads of adc_in at the sampling instant less adc_in 20 ns later
                     (the tsamp edge's kick on adc_in through the array, which vsample holds and the
                     plate's charge does not: against vsample, top_shift_mv carries it with its sign)

A positive shift means the core needs more input than the trial level to decide 1 (codes read low N).
"""
import os
from dataclasses import dataclass

import numpy as np

from measure.reads import ADC_IN, TSAMP, ideal_code, level, reads
from measure.waves import WaveError, at, crossings, env_float, load, report, run

READS = 8
BB = [f"v(bb{bit})" for bit in range(5, -1, -1)]
# the vectors of adc_read.dat
NAMES = ["v(clk)", "v(done)", *[f"v(code{bit})" for bit in range(5, -1, -1)], "v(samp_o)", "v(tsamp)",
         "v(adc_in)", "v(top)", "v(vcm)", "v(cclk)", "v(cmp)", *BB]
LOOK_BACK = 1e-9      # the plate and the trial are read this long before cclk's rise
SETTLED = 20e-9       # adc_in is taken as settled this long after the sampling instant


@dataclass
class Decision:
    trial: int        # B_k, the trial code
    y: float          # top - vcm before the decision, V
    bit: int          # d_k


def trial_code(data, when, vdd):
    """The trial code that the DAC's drive holds at time when: bit i on while bb_i is low."""
    code = 0
    for name in BB:
        code = 2 * code + (1 - level(data, name, when, vdd))
    return code


def next_trial(trial, k, bit):
    """The SAR's trial after decision k (k = 0 tries bit 5): keep or drop bit 5-k, set bit 4-k."""
    if not bit:
        trial &= ~(1 << (5 - k))
    if k < 5:
        trial |= 1 << (4 - k)
    return trial


def decisions(data, t_from, t_to, vdd, vddl):
    """The six decisions of the read between t_from (c0) and t_to (done's rise)."""
    time = data["time"]
    rises = crossings(time, data["v(cclk)"], vdd / 2, "rise")
    rises = rises[(rises > t_from) & (rises < t_to)]
    if len(rises) != 6:
        raise WaveError(f"cclk rises {len(rises)} times in the read from {t_from:g} s, not 6")
    clk_rise = crossings(time, data["v(clk)"], vddl / 2, "rise")
    found = []
    for k, t_rise in enumerate(rises):
        ends = clk_rise[clk_rise > t_rise]
        if not len(ends):
            raise WaveError(f"no rise of clk ends the decision at {t_rise:g} s")
        when = t_rise - LOOK_BACK
        y = at(time, data["v(top)"], when) - at(time, data["v(vcm)"], when)
        found.append(Decision(trial_code(data, when, vdd), y, level(data, "v(cmp)", ends[0], vddl)))
    expect = 32
    for k, one in enumerate(found):
        if one.trial != expect:
            raise WaveError(f"the read from {t_from:g} s tries {one.trial} at decision {k}, "
                            f"not {expect} as its decisions give")
        expect = next_trial(one.trial, k, one.bit)
    return found


def fit_att(steps):
    """att through the origin from (dx, dy) pairs of the plate's steps."""
    dx = np.array([s[0] for s in steps])
    dy = np.array([s[1] for s in steps])
    if len(dx) == 0 or not np.any(dx):
        raise WaveError("no steps of the top plate to fit the attenuation")
    att = float(np.dot(dx, dy) / np.dot(dx, dx))
    if not 0.2 < att < 1.2:
        raise WaveError(f"the top plate's steps give an attenuation of {att:.3g}")
    return att


def comparator_threshold(pairs):
    """(t_c, lower, upper, wrong): the split of (u, d) pairs that leaves the fewest decisions on the
    wrong side, halfway between the u on either side of it; wrong counts those left on the wrong side."""
    if not any(d for _, d in pairs) or all(d for _, d in pairs):
        raise WaveError("the decisions are all of one kind: the comparator's threshold can't be bracketed")
    ordered = sorted(pairs)
    u = [p[0] for p in ordered]
    d = [p[1] for p in ordered]
    best = None
    for split in range(1, len(ordered)):
        # below the split the comparator should say 0, above it 1
        wrong = sum(d[:split]) + (len(d) - split - sum(d[split:]))
        gap = u[split] - u[split - 1]
        key = (wrong, -gap)
        if best is None or key < best[0]:
            best = (key, split)
    (wrong, _), split = best
    lower, upper = u[split - 1], u[split]
    return (lower + upper) / 2, lower, upper, wrong


def conversions(data, vdd, vddl):
    """The bench's reads (measure/reads.py's Read: c0, sampling instant, vsample, code), found as the
    column's reads are, on this bench's names."""
    view = dict(data)
    view[TSAMP], view[ADC_IN] = data["v(tsamp)"], data["v(adc_in)"]
    return reads(view, vdd, vddl, READS)


def figures(data, vdd, vddl):
    found = conversions(data, vdd, vddl)
    lsb = vdd / 64
    per_read = [decisions(data, one.c0, one.t_done, vdd, vddl) for one in found]
    steps = []
    for made in per_read:
        for a, b in zip(made, made[1:]):
            steps.append(((b.trial - a.trial) * lsb, b.y - a.y))
    att = fit_att(steps)
    shifts = [d.y - att * (d.trial * lsb - one.vsample) for one, made in zip(found, per_read) for d in made]
    pairs = [(-d.y, d.bit) for made in per_read for d in made]
    t_c, lower, upper, wrong = comparator_threshold(pairs)
    top_shift = float(np.mean(shifts)) / att
    cmp_shift = t_c / att
    kick = [one.vsample - at(data["time"], data["v(adc_in)"], one.t_sample + SETTLED) for one in found]
    out = {
        "conv_error_lsb": max(abs(one.code - ideal_code(one.vsample, vdd)) for one in found),
        "thr_shift_mv": (top_shift + cmp_shift) * 1e3,
        "top_shift_mv": top_shift * 1e3,
        "top_shift_min_mv": min(shifts) / att * 1e3,
        "top_shift_max_mv": max(shifts) / att * 1e3,
        "cmp_shift_mv": cmp_shift * 1e3,
        "cmp_lower_mv": lower * 1e3,
        "cmp_upper_mv": upper * 1e3,
        "cmp_wrong_side": wrong,
        "att": att,
        "sample_kick_mv": float(np.mean(kick)) * 1e3,
    }
    out.update({f"code{k}": one.code for k, one in enumerate(found)})
    out.update({f"vsample{k}": one.vsample for k, one in enumerate(found)})
    out.update({f"ideal{k}": ideal_code(one.vsample, vdd) for k, one in enumerate(found)})
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "adc_read.dat"), NAMES)
    report(figures(data, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDL")))


if __name__ == "__main__":
    run(main)
