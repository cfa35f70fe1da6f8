from dataclasses import dataclass

import numpy as np

from measure.waves import WaveError, at, crossings

CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
# tsamp's shifter output and adc_in, inside the column's macro (cells/column.spice's xmac)
TSAMP = "v(xcol.xmac.tsamp_h)"
ADC_IN = "v(xcol.xmac.adc_in)"
NAMES = ["v(clk)", "v(done)", *CODE_BITS, "v(samp_o)", TSAMP, ADC_IN]


@dataclass
class Read:
    c0: float
    t_sample: float
    vsample: float
    t_done: float
    code: int
    cycles: int


def level(data, name, when, high):
    """The logic level (0/1) of a vector at time when, against high/2; between levels is refused."""
    value = at(data["time"], data[name], when)
    if abs(value - high / 2) < 0.1 * high:
        raise WaveError(f"{name} is between levels ({value:.3g} V) at {when:g} s")
    return int(value > high / 2)


def code_at(data, when, vddl):
    """The 6-bit code at time when, each bit read against VDDL/2."""
    code = 0
    for name in CODE_BITS:
        code = 2 * code + level(data, name, when, vddl)
    return code


def reads(data, vdd, vddl, count):
    """The first count reads, in order."""
    time = data["time"]
    c0s = crossings(time, data["v(samp_o)"], vddl / 2, "rise")
    samples = crossings(time, data[TSAMP], vdd / 2, "fall")
    done_rise = crossings(time, data["v(done)"], vddl / 2, "rise")
    done_fall = crossings(time, data["v(done)"], vddl / 2, "fall")
    clk_rise = crossings(time, data["v(clk)"], vddl / 2, "rise")
    if len(clk_rise) < 3:
        raise WaveError("the clock does not run")
    period = float(np.median(np.diff(clk_rise)))
    found = []
    for c0 in c0s[:count]:
        t_sample = samples[samples > c0]
        t_done = done_rise[done_rise > c0 + period / 2]
        if not len(t_sample) or not len(t_done):
            raise WaveError(f"the read from {c0:g} s has no sampling instant or no done")
        t_sample, t_done = t_sample[0], t_done[0]
        if t_sample > t_done:
            raise WaveError(f"the read from {c0:g} s samples after its done")
        t_end = done_fall[done_fall > t_done]
        if not len(t_end):
            raise WaveError(f"the done pulse at {t_done:g} s does not end inside the table")
        middle = (t_done + t_end[0]) / 2
        cycles = int(np.count_nonzero((clk_rise > c0 + period / 4) & (clk_rise <= t_done + period / 4)))
        found.append(Read(c0, t_sample, at(time, data[ADC_IN], t_sample), t_done,
                          code_at(data, middle, vddl), cycles))
    if len(found) < count:
        raise WaveError(f"{len(found)} reads in the table, not {count}")
    return found


def ideal_code(vsample, vdd):
    """63 - N, N the largest n with n*VDDA/64 <= vsample (clipped to 0..63)."""
    level = int(np.floor(vsample / (vdd / 64)))
    return 63 - min(max(level, 0), 63)
