"""settle_ns of the hold bench (benches/hold.sp): from cplb's fall at the pixel until adc_in stays within
0.5 LSB (VDDA/128) of its value 4T (1 us) after that fall, the settled reference of a held read.
"""
import os

import numpy as np

from measure.waves import WaveError, at, crossings, env_float, load, report, run

PERIOD = 250e-9  # T of the 4 MHz clock


def settle_ns(time, cplb, adc_in, vdd):
    falls = crossings(time, cplb, vdd / 2, "fall")
    if len(falls) != 1:
        raise WaveError(f"cplb falls {len(falls)} times, not once")
    t0 = falls[0]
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "hold.dat"), ["v(cplb_a)", "v(adc_in)"])
    vdd = env_float("SIGNOFF_VDD")
    report({"settle_ns": settle_ns(data["time"], data["v(cplb_a)"], data["v(adc_in)"], vdd)})


if __name__ == "__main__":
    run(main)
