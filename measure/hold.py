import os

import numpy as np

from measure.waves import WaveError, at, crossings, env_float, load, report, run

PERIOD = 250e-9  # T of the 4 MHz clock


def coupling_edge(time, cplb, vdd):
    """The one fall of the pixel's cplb through VDDA/2."""
    falls = crossings(time, cplb, vdd / 2, "fall")
    if len(falls) != 1:
        raise WaveError(f"cplb falls {len(falls)} times, not once")
    return falls[0]


def settle_ns(time, cplb, adc_in, vdd):
    t0 = coupling_edge(time, cplb, vdd)
    reference = at(time, adc_in, t0 + 4 * PERIOD)
    inside = (time >= t0) & (time <= t0 + 4 * PERIOD)
    excess = np.abs(adc_in[inside] - reference) - vdd / 128
    if not np.any(excess > 0):
        return 0.0
    last = np.nonzero(excess > 0)[0][-1]
    window_t = time[inside]
    if last + 1 < len(window_t):
        # the band is entered for the last time between samples last and last + 1
        e0, e1 = excess[last], excess[last + 1]
        t_end = window_t[last] + e0 / (e0 - e1) * (window_t[last + 1] - window_t[last])
    else:
        t_end = window_t[last]
    return (t_end - t0) * 1e9


def droop_lsb(time, cplb, sns, vdd):
    t_ref = coupling_edge(time, cplb, vdd) + PERIOD / 2
    t_end = t_ref + 8 * PERIOD
    if t_end > time[-1]:
        raise WaveError(f"the table ends at {time[-1]:g} s, before the 8T hold ends at {t_end:g} s")
    reference = at(time, sns, t_ref)
    inside = (time >= t_ref) & (time <= t_end)
    return float(np.max(np.abs(sns[inside] - reference)) / (vdd / 64))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "hold.dat"), ["v(cplb_a)", "v(adc_in)", "v(sns_a)"])
    vdd = env_float("SIGNOFF_VDD")
    time, cplb = data["time"], data["v(cplb_a)"]
    report({"settle_ns": settle_ns(time, cplb, data["v(adc_in)"], vdd),
            "droop_lsb": droop_lsb(time, cplb, data["v(sns_a)"], vdd)})


if __name__ == "__main__":
    run(main)
