"""The read's input-referred noise, rms, at adc_in (the ADC's input): an estimate (benches/noise.sp).

ngspice's devices are silent in transient and it has no periodic noise analysis, so the read's noise is a
root sum of squares of terms, each from a small-signal run at the bias point where it is sampled (kT in J,
at the corner's temperature; V rms):

    follower   = the follower's side of the noise at adc_in in the sampling state, 10 Hz to 10 GHz (the
                 sample holds the whole band folded onto it): the root sum of squares of the integrated
                 shares that ngspice gives each noise source (its pts_per_summary), kept for the sources
                 of the selected site (xsa), the column's other sites (xs1 and the load rows xl0..xl4)
                 and colbias (xcb).
                 The mux's and the DAC's switches (xadc) are left out: their noise is what the sampling
                 network holds as kT/C, the dac_ktc term; their share at adc_in is printed as
                 switches_adc_in_mv, outside the total
    sense_ktc  = sqrt(kT/C0) * fol_gain        the sense node's reset opening, C0 at 0 fF
    dac_ktc    = sqrt(kT/C_top) / att          the top plate's opening
    cmp_pair   = sqrt(integral of inoise(f)^2 df, 10 Hz to f_eval) / att
                 inoise the comparator's input pair's input-referred density at the start of its
                 evaluation; f_eval = 1/(2 t_int), the noise bandwidth of an integration over t_int
    cmp_hold   = sqrt(kT/C_hold_p + kT/C_hold_n) / att
                 the comparator's hold capacitors, sampled when its input switches open at each decision
    total      = sqrt(sum of the squares)

t_int is the comparator's integration time: from cke's rise through VDDA/2 until the first of o1, o2 has
fallen 0.5 V below VDDA (about the hv PMOS latch's threshold, where regeneration takes over).
Prints each term in mV, noise_mv and noise_lsb (LSB = VDDA/64), and the inputs of the terms.
"""
import math
import os
import re

import numpy as np

from measure.waves import WaveError, crossings, env_float, load, report, run

K_B = 1.380649e-23
TERMS = ["c0_ff", "fol_gain", "chold_n_ff", "att", "chold_p_ff", "ctop_ff"]
LATCH_DROP = 0.5    # V below VDDA at o1 or o2 that ends the integration


def read_terms(path, names=TERMS):
    """{name: value} from the 'name = value' lines of the deck's terms file; every line must parse,
    every name be there once, every value be a finite number."""
    if not os.path.isfile(path):
        raise WaveError(f"no terms file {path}")
    values = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, sep, text = line.partition("=")
            name = name.strip()
            try:
                value = float(text)
            except ValueError:
                value = None
            if not sep or not name or value is None:
                raise WaveError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise WaveError(f"{path}: {name} is given twice")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"{path}: no {', '.join(missing)}")
    return values


def integrate_power(freq, density, f_hi=None):
    """The integral of density^2 over frequency, from the table's first frequency to f_hi (or its last),
    in V^2. density^2 is taken as a power of f between neighbouring points (a straight line in log-log),
    which is exact for white and 1/f noise and for a pole's tail; f_hi inside the table is reached the
    same way."""
    freq = np.asarray(freq, float)
    power = np.maximum(np.asarray(density, float) ** 2, 1e-300)
    if len(freq) < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise WaveError("the noise table's frequencies are not positive and rising")
    if f_hi is not None:
        if not freq[0] < f_hi <= freq[-1]:
            raise WaveError(f"the noise table ({freq[0]:g} to {freq[-1]:g} Hz) does not reach {f_hi:g} Hz")
        inside = freq < f_hi
        p_hi = np.exp(np.interp(np.log(f_hi), np.log(freq), np.log(power)))
        freq = np.append(freq[inside], f_hi)
        power = np.append(power[inside], p_hi)
    f1, f2, p1, p2 = freq[:-1], freq[1:], power[:-1], power[1:]
    ratio = np.log(f2 / f1)
    exponent = np.log(p2 / p1) / ratio + 1          # density^2 ~ f^(exponent - 1)
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, p1 * f1 * ratio, p1 * f1 / safe * (np.exp(safe * ratio) - 1))
    return float(np.sum(pieces))


FRONT = re.compile(r"xsa|xs\d+|xl\d+|xcb")


def read_shares(path):
    """{instance: V rms} from the deck's print of the noise run's integrated plot: each noise source's
    share onoise_total_DEVICE_SOURCE, added (root sum of squares) over the sources of the devices of
    each top-level instance (the first part of DEVICE that starts with x; a top-level element stands
    alone). The shares that ngspice gives whole devices (onoise_total_DEVICE) are not used: for the kit's
    MOS they are not the sum of their sources. The sources must add up to onoise_total within 1 %."""
    if not os.path.isfile(path):
        raise WaveError(f"no noise shares {path}")
    entries, total = [], None
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            if not line.startswith("onoise_total"):
                continue
            name, sep, text = line.partition(" = ")
            try:
                value = float(text)
            except ValueError:
                raise WaveError(f"{path}: not a 'name = number' line: {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise WaveError(f"{path}: {name} = {text.strip()}")
            if name == "onoise_total":
                total = value
            else:
                entries.append((name[len("onoise_total_"):], value))
    if total is None or not entries:
        raise WaveError(f"{path}: no onoise_total and shares")
    names = {name for name, _ in entries}
    instances = {}
    for name, value in entries:
        # a source's name is its device's name, '_' and the source's
        device = next((name[:k] for k in range(len(name)) if name[k] == "_" and name[:k] in names), None)
        if device is None:
            continue
        instance = next((part for part in device.split(".") if part.startswith("x")), device)
        instances[instance] = instances.get(instance, 0.0) + value ** 2
    added = math.sqrt(sum(instances.values()))
    if not abs(added - total) <= 0.01 * total:
        raise WaveError(f"{path}: the sources add up to {added:.4g} V, onoise_total is {total:.4g} V")
    return {instance: math.sqrt(power) for instance, power in instances.items()}


def integration_time(time, cke, o1, o2, vdd):
    """t_int: from cke's first rise through VDDA/2 until the first of o1, o2 falls through VDDA - 0.5 V."""
    starts = crossings(time, cke, vdd / 2, "rise")
    if not len(starts):
        raise WaveError("cke does not rise: the comparator never evaluates")
    t0 = starts[0]
    ends = [t for node in (o1, o2) for t in crossings(time, node, vdd - LATCH_DROP, "fall") if t > t0]
    if not ends:
        raise WaveError(f"neither o1 nor o2 falls {LATCH_DROP} V after cke's rise")
    return min(ends) - t0


def figures(terms, shares, pair, t_int, vdd, temp_c):
    kt = K_B * (temp_c + 273.15)
    att = terms["att"]
    if not 0.2 < att < 1.2:
        raise WaveError(f"att = {att:.4g} is no DAC's attenuation")
    for name in ("c0_ff", "ctop_ff", "chold_p_ff", "chold_n_ff"):
        if not 0 < terms[name] < 1e4:
            raise WaveError(f"{name} = {terms[name]:.4g} fF is no capacitance of this circuit")
    if not 0.5 < terms["fol_gain"] < 1.2:
        raise WaveError(f"fol_gain = {terms['fol_gain']:.4g} is no follower's gain")
    if not t_int > 0:
        raise WaveError("the integration time is not positive")
    f_eval = 1 / (2 * t_int)
    parts = {
        "follower_mv": math.sqrt(sum(v ** 2 for k, v in shares.items() if FRONT.fullmatch(k))),
        "sense_ktc_mv": math.sqrt(kt / (terms["c0_ff"] * 1e-15)) * terms["fol_gain"],
        "dac_ktc_mv": math.sqrt(kt / (terms["ctop_ff"] * 1e-15)) / att,
        "cmp_pair_mv": math.sqrt(integrate_power(*pair, f_hi=f_eval)) / att,
        "cmp_hold_mv": math.sqrt(kt / (terms["chold_p_ff"] * 1e-15) + kt / (terms["chold_n_ff"] * 1e-15)) / att,
    }
    total = math.sqrt(sum(v ** 2 for v in parts.values()))
    out = {name: value * 1e3 for name, value in parts.items()}
    out["switches_adc_in_mv"] = shares.get("xadc", 0.0) * 1e3
    out["noise_mv"] = total * 1e3
    out["noise_lsb"] = total / (vdd / 64)
    out["t_int_ns"] = t_int * 1e9
    out["f_eval_ghz"] = f_eval * 1e-9
    out.update(terms)
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = env_float("SIGNOFF_VDD")
    temp = env_float("SIGNOFF_TEMP")
    terms = read_terms(os.path.join(folder, "noise_terms.txt"))
    shares = read_shares(os.path.join(folder, "noise_shares.txt"))
    if "xsa" not in shares or "xadc" not in shares:
        raise WaveError("the noise shares hold no selected site (xsa) or no ADC core (xadc)")
    pair = load(os.path.join(folder, "noise_pair.dat"), ["inoise_spectrum"], scale="frequency")
    tran = load(os.path.join(folder, "noise_cmp_tran.dat"), ["v(xcmpa.cke)", "v(xcmpa.o1)", "v(xcmpa.o2)"])
    t_int = integration_time(tran["time"], tran["v(xcmpa.cke)"], tran["v(xcmpa.o1)"], tran["v(xcmpa.o2)"], vdd)
    report(figures(terms, shares,
                   (pair["frequency"], pair["inoise_spectrum"]), t_int, vdd, temp))


if __name__ == "__main__":
    run(main)
