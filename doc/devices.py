"""Counts the devices that one signoff run of a deck simulates, for doc/runs.md: every instance of the
deck (run.sp, with the cells.spice that it includes beside it) flattened through the subcircuits that
the two define, by kind: the kit's MOS, its MIM capacitors, other kit devices, and the netlists'
own capacitors (the extraction's wiring among them) and resistors.

Usage: python3 doc/devices.py RUN_FOLDER [RUN_FOLDER ...]   (each holding run.sp and cells.spice)
An instance of a subcircuit that is neither defined nor a kit device, or a deck with no instance at
all, fails the count.
"""
import re
import sys
from collections import Counter
from pathlib import Path

# the kit's devices that the cells use, by the name an instance ends with
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
MIM = {"cap_cmim"}
KIT = MOS | MIM | {"rppd", "rsil", "rhigh", "cap_rfcmim", "npn13G2"}


class CountError(Exception):
    """The netlist can't be counted."""


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CountError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """(top-level element lines, {subcircuit name: its element lines}) of a netlist; .control blocks
    are left out."""
    top, subckts, current, in_control = [], {}, None, False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            current = line.split()[1]
            subckts[current] = []
        elif word == ".ends":
            current = None
        elif not word.startswith("."):
            (top if current is None else subckts[current]).append(line)
    return top, subckts


def target(line):
    """The subcircuit or kit device an X line instantiates: its last word that is not a name=value."""
    words = [w for w in line.split()[1:] if "=" not in w]
    if not words:
        raise CountError(f"an instance with no subcircuit: {line!r}")
    return words[-1]


def count(lines, subckts, counts, depth=0):
    if depth > 20:
        raise CountError("subcircuits nest more than 20 deep")
    for line in lines:
        kind = line[0].lower()
        if kind == "x":
            name = target(line)
            if name in subckts:
                count(subckts[name], subckts, counts, depth + 1)
            elif name in KIT:
                counts["MOS" if name in MOS else "MIM" if name in MIM else "other kit"] += 1
            else:
                raise CountError(f"{name} is neither a subcircuit of cells.spice nor a kit device: {line!r}")
        elif kind == "c":
            counts["C"] += 1
        elif kind == "r":
            counts["R"] += 1
        elif kind == "m":
            counts["MOS"] += 1


def devices(folder):
    """Counter of the devices that the run in folder simulates."""
    folder = Path(folder)
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise CountError(f"no file {path}")
    top, subckts = parse(deck.read_text(errors="replace"))
    subckts.update(parse(cells.read_text(errors="replace"))[1])
    counts = Counter()
    count(top, subckts, counts)
    if not counts:
        raise CountError(f"{deck}: no device instantiated")
    return counts


def main(folders):
    print("| run folder | MOS | MIM | other kit | C | R |")
    print("|---|---|---|---|---|---|")
    for folder in folders:
        c = devices(folder)
        print(f"| {folder} | {c['MOS']} | {c['MIM']} | {c['other kit']} | {c['C']} | {c['R']} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    try:
        main(sys.argv[1:])
    except CountError as error:
        sys.exit(f"devices: {error}")
