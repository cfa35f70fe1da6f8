"""The coupling of the DAC's top plate to each bit's bottom-plate wiring in the extracted ADC core
(build/extracted/adc_core.spice, from `signoff extract signoff/adc.toml adc_core`), and the MSB's weight
error that it makes.

The extraction is flat: the MIM units are cap_cmim devices (top first), the wiring's capacitances are C
elements between two nets. For bit k (5..0) with n_k units (32 16 8 4 2 1), P_k is the sum of the C elements
between top and xdac_bp<k>; p_k = P_k/n_k is its share a unit. The spread is max/min - 1 of p_k over the six
bits.

The weight error. In charge redistribution the top plate moves by V*C_k/C_tot when bit k's bottom plates
move by V, C_k = n_k*C_u + P_k being all that couples bit k's switched node to the top plate, and C_tot
the plate's whole capacitance (the same for every bit). The six bits span the code's 63 steps, so the
end-point LSB is C_lsb = (C_5 + ... + C_0)/63, and the MSB's weight error in LSB is

    msb_error_lsb = C_5/C_lsb - 32 = 32 * sum_{k<5} n_k (p_5 - p_k) / sum_k n_k (C_u + p_k)

(mid-scale DNL is twice it). An equal p_k for every bit gives zero: only the spread moves the weights.
C_u is the unit's capacitance from the kit's typical cap_cmim model (cmim_core: 1.5 fF/um2 of area and
0.04 fF/um of perimeter), w and l as the extraction gives them.

    python3 -m measure.dac_coupling [NETLIST]

prints one line a bit (sum, units, per unit) and the figures: spread_pct, msb_error_lsb, unit_ff. A missing
file, a missing net, or a line that it can't read stops it with a message and exit status 1.
"""
import re
import sys
from pathlib import Path

DEFAULT = Path("build/extracted/adc_core.spice")
UNITS = {5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
TOP = "top"
BP = "xdac_bp{}"
CA, CP = 1.5, 0.04          # fF/um2 and fF/um: the kit's cmim_core at typ
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def value(text, where):
    """A SPICE number (1.2e-15, 1.2f, 3fF) in its base unit."""
    m = NUMBER.match(text)
    if not m:
        raise CouplingError(f"{where}: can't read the number {text!r}")
    suffix = m.group(2).lower()
    if suffix.startswith("meg"):
        return float(m.group(1)) * 1e6
    key = suffix[:1]
    if key not in SCALE:
        raise CouplingError(f"{where}: can't read the number {text!r}")
    return float(m.group(1)) * SCALE[key]


def parse(text, name="netlist"):
    """(couplings {frozenset(a, b): F}, units [(top net, bottom net, w um, l um)], nets) of a flat netlist."""
    couplings, units, nets = {}, [], set()
    lines = []
    for raw in text.splitlines():      # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((len(lines) + 1, raw))
    for no, line in lines:
        where = f"{name}:{no}"
        line = line.strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        parts = line.split()
        kind = parts[0][0].upper()
        if kind == "C":
            if len(parts) != 4:
                raise CouplingError(f"{where}: a C element needs two nets and a value: {line!r}")
            a, b = parts[1], parts[2]
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                couplings[key] = couplings.get(key, 0.0) + value(parts[3], where)
        elif kind == "X":
            params = dict(p.split("=", 1) for p in parts[1:] if "=" in p)
            plain = [p for p in parts[1:] if "=" not in p]
            if len(plain) < 2:
                raise CouplingError(f"{where}: can't read the instance {line!r}")
            nets.update(plain[:-1])
            if plain[-1] == "cap_cmim":
                if len(plain) != 3 or "w" not in params or "l" not in params:
                    raise CouplingError(f"{where}: a cap_cmim needs two nets, w and l: {line!r}")
                units.append((plain[0], plain[1], value(params["w"], where) * 1e6, value(params["l"], where) * 1e6))
        elif kind in "MRDQLVIE":
            nets.update(p for p in parts[1:3])
        else:
            raise CouplingError(f"{where}: can't read the line {line!r}")
    return couplings, units, nets


def figures(text, name="netlist"):
    couplings, units, nets = parse(text, name)
    for net in [TOP] + [BP.format(k) for k in UNITS]:
        if net not in nets:
            raise CouplingError(f"{name}: no net {net}")
    per = {}
    rows = []
    for k, n in UNITS.items():
        bp = BP.format(k)
        total = couplings.get(frozenset((TOP, bp)), 0.0)
        drawn = sum(1 for t, b, _, _ in units if t == TOP and b == bp)
        if drawn != n:
            raise CouplingError(f"{name}: bit {k} has {drawn} units on {bp}, not {n}")
        if total <= 0:
            raise CouplingError(f"{name}: no capacitance between {TOP} and {bp}")
        per[k] = total / n
        rows.append((k, total, n, per[k]))
    sizes = {(w, l) for t, b, w, l in units if t == TOP}
    if len(sizes) != 1:
        raise CouplingError(f"{name}: the top plate's units are not all of one size: {sorted(sizes)}")
    ((w, l),) = sizes
    cu = (CA * w * l + CP * 2 * (w + l)) * 1e-15
    spread = max(per.values()) / min(per.values()) - 1
    num = sum(UNITS[k] * (per[5] - per[k]) for k in UNITS if k != 5)
    den = sum(UNITS[k] * (cu + per[k]) for k in UNITS)
    msb = 32 * num / den
    return rows, {"spread_pct": 100 * spread, "msb_error_lsb": msb, "unit_ff": cu * 1e15}


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else DEFAULT
    try:
        if not path.is_file():
            raise CouplingError(f"no file {path} (run `signoff extract signoff/adc.toml adc_core`)")
        rows, figs = figures(path.read_text(), str(path))
    except CouplingError as err:
        print(f"dac_coupling: {err}", file=sys.stderr)
        return 1
    for k, total, n, unit in rows:
        print(f"bit {k}: top to {BP.format(k)} {total * 1e15:.4f} fF over {n} units, {unit * 1e15:.4f} fF a unit")
    print(" ".join(f"{key}={val:.4g}" for key, val in figs.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
