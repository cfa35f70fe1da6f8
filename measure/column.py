import os

import numpy as np
from scipy.optimize import minimize_scalar

from measure.reads import NAMES, ideal_code, reads
from measure.waves import WaveError, env_float, load, report, run

# the finger capacitance of rows 0..7 in benches/column.sp, in fF
CF_FF = [0, 10, 20, 30, 40, 50, 60, 30]
PLATES = [f"v(plate{row})" for row in range(8)]


def law_fit(cf, codes):
    """(C0, a, b, largest residual) of code = a/(C0+Cf) + b, least squares; C0 in 1..1000 fF."""
    cf, codes = np.asarray(cf, float), np.asarray(codes, float)

    def solve(c0):
        basis = np.column_stack([1.0 / (c0 + cf), np.ones_like(cf)])
        coef, *_ = np.linalg.lstsq(basis, codes, rcond=None)
        return coef, codes - basis @ coef

    def sse(log_c0):
        return float(np.sum(solve(np.exp(log_c0))[1] ** 2))

    grid = np.linspace(np.log(1.0), np.log(1000.0), 200)
    start = grid[int(np.argmin([sse(x) for x in grid]))]
    best = minimize_scalar(sse, bounds=(max(start - 0.05, grid[0]), min(start + 0.05, grid[-1])), method="bounded")
    c0 = float(np.exp(best.x))
    (a, b), residual = solve(c0)
    return c0, float(a), float(b), float(np.max(np.abs(residual)))


def supply_mw(data, volts, current, t0, t1):
    """Mean power drawn from one supply (its source's current vector, negative when it supplies) over
    [t0, t1], in mW."""
    time = data["time"]
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 3:
        raise WaveError("the power window holds no samples")
    power = -volts * data[current]
    return float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3)


def power_mw(data, vdd, vddl, t0, t1):
    """Mean power drawn from both supplies over [t0, t1], in mW: (VDDA's, VDDL's, their sum)."""
    vdda = supply_mw(data, vdd, "i(vdda)", t0, t1)
    vddl_mw = supply_mw(data, vddl, "i(vddl)", t0, t1)
    return vdda, vddl_mw, vdda + vddl_mw


def sense_min(data, t0, t1):
    """The lowest level of the eight rows' sense nodes over [t0, t1], in V."""
    inside = (data["time"] >= t0) & (data["time"] <= t1)
    if np.count_nonzero(inside) < 3:
        raise WaveError("the sense-node window holds no samples")
    return float(min(np.min(data[name][inside]) for name in PLATES))


def figures(data, vdd, vddl):
    found = reads(data, vdd, vddl, len(CF_FF))
    lsb = vdd / 64
    codes = [one.code for one in found]
    volts = [one.vsample for one in found]
    sweep = codes[:7]
    steps = np.diff(sweep)
    out = {
        "span_codes": sweep[6] - sweep[0],
        "min_step_codes": int(np.min(steps)),
        "min_step_lsb": float(np.min(-np.diff(volts[:7]) / lsb)),
        "read_cycles": max(one.cycles for one in found),
        "conv_error_lsb": max(abs(one.code - ideal_code(one.vsample, vdd)) for one in found),
        "law_error_codes": law_fit(CF_FF[:7], sweep)[3],
        "sns_min_v": sense_min(data, found[0].c0, found[-1].t_done),
    }
    out["power_vdda_mw"], out["power_vddl_mw"], out["power_mw"] = power_mw(data, vdd, vddl, found[0].c0, found[-1].t_done)
    out.update({f"code{k}": code for k, code in enumerate(codes)})
    out.update({f"vsample{k}": volt for k, volt in enumerate(volts)})
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = load(os.path.join(folder, "column.dat"), NAMES + ["i(vdda)", "i(vddl)"] + PLATES)
    report(figures(data, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDL")))


if __name__ == "__main__":
    run(main)
