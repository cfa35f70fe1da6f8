import os

import numpy as np

from measure.waves import WaveError, load, report, run

NAMES = ["real(v(col))", "imag(v(col))", "real(v(fb))", "imag(v(fb))"]


def loop_figures(freq, loop):
    """dc_gain_db, gbw_mhz and pm_deg of a loop gain T(f) (complex array over rising frequencies)."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise WaveError("the frequencies do not rise")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise WaveError(f"|T| is {mag[0]:.3g} at the lowest frequency: no loop gain to cross")
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 4:
        raise WaveError(f"T has {np.degrees(phase[0]):.0f} deg at the lowest frequency: the loop's sign is not negative feedback")
    down = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if not len(down):
        raise WaveError("|T| never falls through 1")
    k = down[0]
    # interpolate in log frequency and dB
    x0, x1 = np.log10(freq[k]), np.log10(freq[k + 1])
    y0, y1 = 20 * np.log10(mag[k]), 20 * np.log10(mag[k + 1])
    share = y0 / (y0 - y1)
    f_unity = 10 ** (x0 + share * (x1 - x0))
    ph_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return {"dc_gain_db": float(20 * np.log10(mag[0])), "gbw_mhz": float(f_unity / 1e6),
            "pm_deg": float(180 + np.degrees(ph_unity))}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "follower_ac.dat"), NAMES, scale="frequency")
    col = data["real(v(col))"] + 1j * data["imag(v(col))"]
    fb = data["real(v(fb))"] + 1j * data["imag(v(fb))"]
    if np.any(np.abs(fb) == 0):
        raise WaveError("v(fb) is zero: the loop was not driven")
    report(loop_figures(data["frequency"], -col / fb))


if __name__ == "__main__":
    run(main)
