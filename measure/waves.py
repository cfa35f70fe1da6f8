import math
import os
import sys

import numpy as np


class WaveError(Exception):
    """The waveform table can't give the figure."""


def load(path, names, scale="time"):
    """{name: array} for the scale ('time', or 'frequency' of an .ac run) and each vector in names."""
    if not os.path.isfile(path):
        raise WaveError(f"no waveform table {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != scale:
            raise WaveError(f"{path}: the first line is not a header that starts with {scale}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: a line is not numbers: {error}") from None
    if table.shape[0] < 3 or table.shape[1] != len(header):
        raise WaveError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: the table holds nan or inf")
    columns = {name.lower(): table[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)}")
    axis = columns[scale]
    if np.any(np.diff(axis) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return {scale: axis, **{name: columns[name.lower()] for name in names}}


def crossings(time, value, level, edge):
    """Times where value crosses level going up (edge 'rise') or down ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge}")
    above = value >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[hits], value[hits + 1]
    t0, t1 = time[hits], time[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    """value at the time when, linearly interpolated; when must lie inside the table."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:g} s lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def env_float(name):
    """A number from the environment that signoff sets (SIGNOFF_VDD, SIGNOFF_VDDL, ...)."""
    text = os.environ.get(name)
    if text is None:
        raise WaveError(f"{name} is not set")
    try:
        number = float(text)
    except ValueError:
        raise WaveError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(number):
        raise WaveError(f"{name} = {text!r} is not finite")
    return number


def report(figures, stream=sys.stdout):
    """Print each figure as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def run(main):
    """Run a post script's main; any WaveError prints its reason and exits non-zero."""
    try:
        main()
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
