"""The model bench: fits the real-number model's parameters at one corner from the blocks' own decks, runs
the model over a 1 fF sweep in Icarus, and reads the whole column on transistors at 0, 30 and 60 fF.

Run by signoff as a command bench from the project's root, at the corner in its environment
(SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDL). Every deck is simulated
through the header and the netlist that signoff wrote, so the pixel site is its extraction. Writes
$SIGNOFF_DIR/model.params, model_sweep.dat and each simulation's deck, log and table; prints the
figures as `name = value`. Exits non-zero when a simulation fails or a figure can't be read.
"""
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import adc_read
from measure.reads import NAMES, reads
from measure.waves import WaveError, at, crossings, env_float, load, report

# the model's parameters, in the order of the file
PARAMS = ["vdda_v", "cs_ff", "cp_ff", "qinj_fc", "fol_gain", "fol_off_v",
          "dac_w5", "dac_w4", "dac_w3", "dac_w2", "dac_w1", "dac_w0",
          "dac_att", "cmp_off_v", "cmp_sign"]
# the fingers of the front-end fit and of the transistor reads, fF
FINGERS = (0, 30, 60)
# the finger of the plate deck's second site (benches/model_plate.sp), fF
PLATE_CF = 60.0
# the ADC's conversions for its threshold (benches/adc_read.sp, its eight levels set here): (code edge
# N, the input's distance from N*VDDA/64 in V), over the column's input range, four below an edge and
# four above one: against the levels of the fitted weights, with adc_in's kick at the sampling instant
# in vsample, the threshold then has decisions on both sides within a few mV
LADDER = [(11, -0.007), (14, 0.001), (17, -0.005), (20, 0.003), (23, -0.003), (26, 0.005),
          (29, -0.001), (32, 0.007)]
# the readings of benches/model_dac.sp
DAC_NAMES = ["top_none", "top_b5", "top_b4", "top_b3", "top_b2", "top_b1", "top_b0", "top_none2",
             "vin_1", "vin_2"]
# the project's root (this file is measure/model.py)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# at most this many simulations at once
JOBS = 3
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


# --- fits (each from numbers that a deck gave) ----------------------------------------------------

def plate_fit(pre_a, post_a, pre_b, post_b, cf_b, vdda):
    """Cs and C0 (fF) from the coupling steps of a site with no finger (a) and one with cf_b (b).

    Each step is VDDA*Cs/(Cf + C0), the follower powered down."""
    step_a, step_b = post_a - pre_a, post_b - pre_b
    if not (step_a > 0 and step_b > 0 and step_a > step_b):
        raise WaveError(f"coupling steps {step_a:.4g} V (no finger) and {step_b:.4g} V ({cf_b:g} fF) "
                        "do not fall with the finger")
    c0 = cf_b * step_b / (step_a - step_b)
    cs = step_a * c0 / vdda
    return cs, c0


def front_fit(cfs, vsns, vdda, cs):
    """The sense node at the sampling instant against the finger: V = (VDDA*Cs - Qinj)/(Cf + C0).

    1/V = Cf/A + C0/A is fitted by least squares (A = VDDA*Cs - Qinj); with Cs from the plate deck,
    Cp = C0 - Cs and Qinj = VDDA*Cs - A. Returns cp_ff, qinj_fc, c0_ff and the largest |V - fit| in V."""
    cfs, vsns = np.asarray(cfs, float), np.asarray(vsns, float)
    if len(cfs) < 2 or len(set(cfs.tolist())) < 2:
        raise WaveError("the front-end fit needs two fingers or more")
    if np.any(vsns <= 0):
        raise WaveError(f"a sense node at the sampling instant is not positive: {vsns}")
    slope, intercept = np.polyfit(cfs, 1.0 / vsns, 1)
    if slope <= 0:
        raise WaveError("the sense node does not fall with the finger")
    a = 1.0 / slope
    c0 = intercept * a
    fit = a / (cfs + c0)
    return c0 - cs, vdda * cs - a, c0, float(np.max(np.abs(vsns - fit)))


def line_fit(x, y):
    """Gain and offset of y = gain*x + offset, least squares, and the largest residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise WaveError("the follower's fit needs two different sense-node levels")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset), float(np.max(np.abs(y - (gain * x + offset))))


def dac_fit(m, vdda):
    """Weights (bit 5 first), attenuation and the top plate's shift from the DAC deck's readings.

    top - vcm = att*(VDDA*sum(b_i*w_i) - vin) + shift; two conversions of b = 0 at vin_1 and vin_2 give
    att, each bit alone on the first gives att*VDDA*w_i."""
    if abs(m["vin_1"] - m["vin_2"]) < 0.05 * vdda:
        raise WaveError("the DAC deck's two inputs are too close to give the attenuation")
    att = -(m["top_none"] - m["top_none2"]) / (m["vin_1"] - m["vin_2"])
    if not 0 < att <= 1.0:
        raise WaveError(f"the DAC's attenuation {att:.4g} is not between 0 and 1")
    weights = [(m[f"top_b{bit}"] - m["top_none"]) / (att * vdda) for bit in range(5, -1, -1)]
    if min(weights) <= 0:
        raise WaveError(f"a DAC weight is not positive: {weights}")
    shift = m["top_none"] + att * m["vin_1"]
    return weights, att, shift


def cmp_fit(time, clk, out, inp, inn, vdd, vddl):
    """The comparator's offset (inp - inn where its decision flips, V), its sense (+1 when out rises
    with inp - inn) and the width of the band where it dithers (V), from a slow ramp: inp - inn at each
    clock rise, out just before the next."""
    rises = crossings(time, clk, vdd / 2, "rise")
    if len(rises) < 8:
        raise WaveError(f"{len(rises)} clock rises in the comparator's table, not 8 or more")
    period = float(np.median(np.diff(rises)))
    diffs, outs = [], []
    for t in rises:
        if t + 0.9 * period > time[-1]:
            break
        diffs.append(at(time, inp, t) - at(time, inn, t))
        level = at(time, out, t + 0.9 * period)
        if abs(level - vddl / 2) < 0.1 * vddl:
            raise WaveError(f"the comparator's output is between levels ({level:.3g} V) at {t:g} s")
        outs.append(level > vddl / 2)
    diffs, outs = np.array(diffs), np.array(outs)
    if np.any(np.diff(diffs) <= 0):
        raise WaveError("inp - inn does not rise from one decision to the next")
    ends = max(3, len(outs) // 8)
    first, last = outs[:ends], outs[-ends:]
    if len(set(first.tolist())) != 1 or len(set(last.tolist())) != 1 or first[0] == last[0]:
        raise WaveError("the comparator does not decide one way at the ramp's low end and the other at "
                        "its high end")
    # near the flip the decision may dither (the input switches' hold capacitors remember the last
    # decision): the band runs from the last decision of the low end's state to the first of the high
    # end's after it, and the offset is its middle
    changed = np.nonzero(outs != outs[0])[0]
    kept = np.nonzero(outs == outs[0])[0]
    low, high = diffs[changed[0] - 1], diffs[kept[-1] + 1]
    sense = 1 if last[0] else -1
    return float((low + high) / 2), sense, float(high - low)


def dac_linearity(weights):
    """The DAC's DNL and INL (LSB) at each of the 64 levels from its weights (bit 5 first): level n is
    sum(b_i*w_i) of n's bits; the LSB is the end-point one, (level 63 - level 0)/63. Returns the lists
    dnl[1..63] (the step into n, less one LSB) and inl[0..63] (level n from the end-point line)."""
    weights = [float(w) for w in weights]
    if len(weights) != 6 or min(weights) <= 0:
        raise WaveError(f"the DAC's six weights must be positive: {weights}")
    levels = np.array([sum(w for bit, w in zip(range(5, -1, -1), weights) if n >> bit & 1)
                       for n in range(64)])
    lsb = (levels[63] - levels[0]) / 63.0
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(64)
    return dnl.tolist(), inl.tolist()


def trials(n):
    """The six decisions of a SAR search that ended at n, MSB first: (trial, decision), the trial being
    the bits kept so far with the bit on trial set, and the decision that bit's value in n."""
    if not 0 <= n <= 63:
        raise WaveError(f"the SAR's result {n} is out of 0..63")
    out = []
    kept = 0
    for bit in range(5, -1, -1):
        trial = kept | (1 << bit)
        decision = bool(n >> bit & 1)
        out.append((trial, decision))
        if decision:
            kept = trial
    return out


def threshold_fit(conversions, weights, vdda):
    """The ADC's decision threshold, input-referred (V), from conversions [(vsample, n)] of the drawn
    core: each decision of each conversion says on which side of vsample - level(trial) the threshold
    lies (cmp = 1 when vsample - level >= threshold, level = VDDA*sum(b_i*w_i)). The threshold is the
    middle of the band between the largest margin decided 0 and the least decided 1; returns it and the
    band's width (negative where the decisions overlap: the least 1 lies below the largest 0)."""
    if len(conversions) < 2:
        raise WaveError("the threshold fit needs two conversions or more")
    ones, zeros = [], []
    for vsample, n in conversions:
        for trial, decision in trials(n):
            level = vdda * sum(w for bit, w in zip(range(5, -1, -1), weights) if trial >> bit & 1)
            (ones if decision else zeros).append(vsample - level)
    if not ones or not zeros:
        raise WaveError("the conversions decided only one way")
    low, high = max(zeros), min(ones)
    return (low + high) / 2, high - low


def code_decreases(codes):
    """Steps where the code falls from one finger to the next."""
    codes = list(codes)
    if len(codes) < 2:
        raise WaveError("a sweep needs two codes or more")
    return sum(1 for a, b in zip(codes, codes[1:]) if b < a)


def worst_distance(model, tran):
    """The largest |model code - transistor code| over matching fingers."""
    if set(model) != set(tran) or not model:
        raise WaveError(f"model fingers {sorted(model)} and transistor fingers {sorted(tran)} differ")
    return max(abs(model[cf] - tran[cf]) for cf in model)


# --- reading what the tools wrote -----------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def measures(text, names):
    """{name: value} of ngspice's .meas lines `name = value` for each name; a missing or failed one fails."""
    found = {}
    for line in text.splitlines():
        hit = re.match(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s|$)", line)
        if hit and hit.group(1).lower() in names:
            found[hit.group(1).lower()] = float(hit.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"no measure {', '.join(missing)} in the log")
    for name, value in found.items():
        if not math.isfinite(value):
            raise WaveError(f"measure {name} is {value}")
    return found


def parse_sweep(text, fingers=range(0, 61)):
    """{cf: code} from the model bench's `sweep CF CODE ADC_IN` lines, which must run 0 to 60 in order."""
    rows = []
    ended = False
    for line in text.splitlines():
        if line.startswith("sweep_end"):
            ended = True
        elif line.startswith("sweep"):
            parts = line.split()
            if len(parts) != 4:
                raise WaveError(f"sweep line is not `sweep CF CODE ADC_IN`: {line!r}")
            try:
                cf, code, _ = int(parts[1]), int(parts[2]), float(parts[3])
            except ValueError:
                raise WaveError(f"sweep line is not numbers: {line!r}") from None
            if not 0 <= code <= 63:
                raise WaveError(f"code {code} out of 0..63: {line!r}")
            rows.append((cf, code))
    if not ended:
        raise WaveError("the model's sweep did not end (no sweep_end)")
    if [cf for cf, _ in rows] != list(fingers):
        raise WaveError(f"the model's sweep gave fingers {[cf for cf, _ in rows]}, not {list(fingers)}")
    return dict(rows)


def write_params(path, values, corner):
    missing = [name for name in PARAMS if name not in values]
    if missing:
        raise WaveError(f"no value for {', '.join(missing)}")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(f"# column model parameters at {corner}, fitted by measure/model.py\n")
        for name in PARAMS:
            if not math.isfinite(values[name]):
                raise WaveError(f"{name} is {values[name]}")
            handle.write(f"{name} {values[name]:.9g}\n")


# --- simulations ---------------------------------------------------------------------------------

def expand(path, depth=0):
    """The deck's lines with each relative .include inlined (relative to the including file)."""
    if depth > 8:
        raise WaveError(f"includes nest too deep at {path}")
    if not os.path.isfile(path):
        raise WaveError(f"no deck or include {path}")
    lines = []
    with open(path, encoding="ascii") as handle:
        for line in handle:
            hit = re.match(r"\s*\.inc(?:lude)?\s+(\S+)", line, re.IGNORECASE)
            if hit and not os.path.isabs(hit.group(1).strip("'\"")):
                target = os.path.join(os.path.dirname(path), hit.group(1).strip("'\""))
                lines.extend(expand(target, depth + 1))
            else:
                lines.append(line.rstrip("\n"))
    return lines


# d_cosim's file in a deck: `sim_args=["$ROOT/PATH"]`
COSIM = re.compile(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"\s*\]')


def compose(deck, header, netlist, params=(), stdcells=None, renames=()):
    """A run deck and the files to link beside it: the deck's title, the corner's header, the netlist of
    the cells, the kit's standard cells when asked, the .params, then the deck's body with each
    (old, new) of renames replaced, old standing in it once. ngspice lowers the
    case of d_cosim's sim_args, and Icarus then finds no file where the path holds a capital letter: each
    `$ROOT/PATH` there becomes a lower-case name in the run's own folder, ./cosimN.vvp, returned with the
    file it links to ({name: path}). Any other $ROOT is the project's root."""
    lines = expand(deck)
    title, body = lines[0], lines[1:]
    text = "\n".join(body)
    for old, new in renames:
        if text.count(old) != 1:
            raise WaveError(f"{deck}: '{old}' occurs {text.count(old)} times, not once")
        text = text.replace(old, new)
    links = {}

    def local(hit):
        name = f"cosim{len(links)}.vvp"
        links[name] = os.path.join(ROOT, hit.group(1))
        return f'sim_args=["./{name}"]'

    text = COSIM.sub(local, text)
    text = text.replace("$ROOT", ROOT)
    head = [title, f".include {header}", f".include {netlist}"]
    if stdcells:
        head.append(f".include {stdcells}")
    head.extend(f".param {name}={value}" for name, value in params)
    return "\n".join(head) + "\n" + text + "\n", links


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(folder, name, deck):
    """Runs one deck (text, links) in its own folder, folder/name, beside a .spiceinit and the links that
    the deck names; returns its log. A non-zero exit, an error line or a stopped analysis fails."""
    text, links = deck
    run = os.path.join(folder, name)
    os.makedirs(run, exist_ok=True)
    spiceinit(run)
    for link, target in links.items():
        if not os.path.isfile(target):
            raise WaveError(f"no file {target} for {name}.sp")
        path = os.path.join(run, link)
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(target, path)
    with open(os.path.join(run, f"{name}.sp"), "w", encoding="ascii") as handle:
        handle.write(text)
    with open(os.path.join(run, f"{name}.log"), "w", encoding="ascii") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                              stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(run, f"{name}.log"), encoding="ascii", errors="replace") as handle:
        out = handle.read()
    if done.returncode != 0:
        raise WaveError(f"ngspice exited {done.returncode} on {name}.sp (see {name}/{name}.log)")
    bad = [line for line in out.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if bad:
        raise WaveError(f"{name}.sp: {bad[0].strip()} (see {name}/{name}.log)")
    return out


def run_all(folder, jobs):
    """Runs {name: (text, links)} decks, JOBS at once, each in its own folder; {name: log}. The first
    failure is raised."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(ngspice, folder, name, deck) for name, deck in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def model_sweep(folder, params_path):
    """Compiles model/column_model.sv with its sweep bench into folder and runs it; {cf: code}."""
    vvp = os.path.join(folder, "model_sweep.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("column_model.sv", "model_sweep_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp, *sources], capture_output=True, text=True,
                           check=False)
    if build.returncode != 0:
        raise WaveError(f"iverilog failed on the model: {build.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", vvp, f"+params={params_path}"], capture_output=True, text=True,
                         check=False)
    with open(os.path.join(folder, "model_sweep.log"), "w", encoding="ascii") as handle:
        handle.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "FATAL" in sim.stdout + sim.stderr:
        raise WaveError(f"the model's sweep failed: {(sim.stdout + sim.stderr).strip()[-300:]}")
    return parse_sweep(sim.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise WaveError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise WaveError(f"no file {path}")
    vdd, vddl = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDL")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    stdcells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not os.path.isfile(stdcells):
        raise WaveError(f"no kit standard cells at {stdcells}")
    if not os.path.isfile("build/rtl/column_ctrl.vvp"):
        raise WaveError("no build/rtl/column_ctrl.vvp (make rtl)")

    run_all(folder, decks(header, netlist, stdcells))
    report(analyse(folder, vdd, vddl, corner))


def bench(name):
    return os.path.join(ROOT, "benches", f"{name}.sp")


def decks(header, netlist, stdcells):
    """{name: (text, links)} of every simulation: the three transistor reads first (the longest), then
    the blocks' decks."""
    jobs = {}
    for cf in FINGERS:
        jobs[f"read_cf{cf}"] = compose(bench("model_read"), header, netlist, [("cf", f"{cf}f")],
                                       stdcells, [("wrdata model_read.dat", f"wrdata read_cf{cf}.dat")])
    for cf in FINGERS:
        jobs[f"front_cf{cf}"] = compose(bench("model_front"), header, netlist, [("cf", f"{cf}f")],
                                        None, [("wrdata model_front.dat", f"wrdata front_cf{cf}.dat")])
    jobs["plate"] = compose(bench("model_plate"), header, netlist)
    jobs["dac"] = compose(bench("model_dac"), header, netlist)
    jobs["cmp"] = compose(bench("model_cmp"), header, netlist)
    jobs["adc"] = compose(bench("adc_read"), header, netlist, (), stdcells, [
        (ADC_LEVELS, ladder_levels(LADDER)), ("wrdata adc_read.dat", "wrdata adc.dat")])
    return jobs


# the input levels of benches/adc_read.sp, which the model's conversions replace
ADC_LEVELS = """.param l0={10.5*lsb} l1={13*lsb-dv} l2={16.5*lsb} l3={20*lsb-dv}
.param l4={23.5*lsb} l5={26*lsb-dv} l6={29.5*lsb} l7={32*lsb-dv}"""


def ladder_levels(ladder):
    """The .param line of adc_read's eight levels for a ladder of (edge, distance)."""
    if len(ladder) != 8:
        raise WaveError(f"adc_read takes eight levels, not {len(ladder)}")
    return ".param " + " ".join(f"l{k}={{{edge}*lsb{offset * 1e3:+g}m}}" for k, (edge, offset) in enumerate(ladder))


def run_file(folder, name, suffix):
    """A file that the run `name` wrote in its own folder: folder/name/name.suffix."""
    return os.path.join(folder, name, f"{name}.{suffix}")


def read_log(folder, name):
    path = run_file(folder, name, "log")
    if not os.path.isfile(path):
        raise WaveError(f"no log {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        return handle.read()


def analyse(folder, vdd, vddl, corner):
    """The figures from the simulations' logs and tables in folder; writes model.params and
    model_sweep.dat there and runs the model."""
    # the pixel's plates: Cs and C0 with the follower off
    m = measures(read_log(folder, "plate"), ["pre_a", "post_a", "pre_b", "post_b"])
    cs, c0_off = plate_fit(m["pre_a"], m["post_a"], m["pre_b"], m["post_b"], PLATE_CF, vdd)

    # the read's front end: the sense node and adc_in at the sampling instant
    front_names = ["v(sns)", "v(adc_in)", "v(tsamp_h)", "v(cplb_k)"]
    vsns, vadc = [], []
    for cf in FINGERS:
        data = load(run_file(folder, f"front_cf{cf}", "dat"), front_names)
        falls = crossings(data["time"], data["v(tsamp_h)"], vdd / 2, "fall")
        if len(falls) != 1:
            raise WaveError(f"front_cf{cf}: {len(falls)} falls of tsamp, not one")
        vsns.append(at(data["time"], data["v(sns)"], falls[0]))
        vadc.append(at(data["time"], data["v(adc_in)"], falls[0]))
    cp, qinj, c0, front_res = front_fit(FINGERS, vsns, vdd, cs)
    gain, offset, fol_res = line_fit(vsns, vadc)

    # the DAC and the comparator
    m = measures(read_log(folder, "dac"), DAC_NAMES)
    weights, att, shift = dac_fit(m, vdd)
    data = load(os.path.join(folder, "cmp", "model_cmp.dat"), ["v(clk)", "v(out)", "v(inp)", "v(inn)"])
    cmp_off, sense, band = cmp_fit(data["time"], data["v(clk)"], data["v(out)"], data["v(inp)"], data["v(inn)"],
                             vdd, vddl)
    # the ADC's threshold, input-referred, from the drawn core's conversions near code edges, against the
    # levels of the fitted weights; the model's comparator takes it as att times that (with cmp_sign +1;
    # a reversed comparator decides every conversion the other way, which the fit refuses)
    data = load(run_file(folder, "adc", "dat"), adc_read.NAMES)
    conv = [(one.vsample, 63 - one.code) for one in adc_read.conversions(data, vdd, vddl)]
    if sense != 1:
        raise WaveError("the comparator decides 1 when inp - inn falls: the model's threshold fit takes +1")
    threshold, thr_band = threshold_fit(conv, weights, vdd)
    dnl, inl = dac_linearity(weights)

    values = {"vdda_v": vdd, "cs_ff": cs, "cp_ff": cp, "qinj_fc": qinj, "fol_gain": gain,
              "fol_off_v": offset, "dac_att": att, "cmp_off_v": att * threshold, "cmp_sign": sense}
    values.update({f"dac_w{bit}": w for bit, w in zip(range(5, -1, -1), weights)})
    params_path = os.path.join(folder, "model.params")
    write_params(params_path, values, corner)

    # the model over the sweep, and its decreases
    sweep = model_sweep(folder, params_path)
    with open(os.path.join(folder, "model_sweep.dat"), "w", encoding="ascii") as handle:
        handle.write("cf_ff code\n")
        for cf, code in sweep.items():
            handle.write(f"{cf} {code}\n")

    # the transistor reads
    tran = {}
    for cf in FINGERS:
        data = load(run_file(folder, f"read_cf{cf}", "dat"), NAMES)
        (one,) = reads(data, vdd, vddl, 1)
        tran[cf] = one.code
    model = {cf: sweep[cf] for cf in FINGERS}

    figures = {"code_decreases": code_decreases(sweep.values()),
               "agree_codes": worst_distance(model, tran)}
    figures.update({f"code_model_{cf}": model[cf] for cf in FINGERS})
    figures.update({f"code_tran_{cf}": tran[cf] for cf in FINGERS})
    figures.update({name: values[name] for name in PARAMS if name != "vdda_v"})
    figures.update({"c0_ff": c0, "c0_off_ff": c0_off, "front_fit_res_mv": 1e3 * front_res,
                    "fol_fit_res_mv": 1e3 * fol_res, "cmp_own_off_mv": 1e3 * cmp_off,
                    "cmp_band_mv": 1e3 * band,
                    "dac_shift_mv": 1e3 * shift, "adc_thr_mv": 1e3 * threshold,
                    "adc_thr_band_mv": 1e3 * thr_band,
                    "dac_dnl_lsb": max(map(abs, dnl)), "dac_inl_lsb": max(map(abs, inl))})
    figures.update({f"vsns_{cf}": v for cf, v in zip(FINGERS, vsns)})
    figures.update({f"vadc_{cf}": v for cf, v in zip(FINGERS, vadc)})
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    status = 0
    try:
        main()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    # the CPU seconds of every child (ngspice, iverilog, vvp), printed whatever the outcome
    print(f"cpu_s = {cpu_seconds():.1f}")
    sys.exit(status)
