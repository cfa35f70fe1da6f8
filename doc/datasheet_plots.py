"""Writes the datasheet's plots from one signoff run of signoff/column.toml (its folder, e.g.
build/signoff/column after `make test`, or a clean clone's after .ci/run):

  doc/code_vs_cf.png   the code against Cf at each corner: the model's 1 fF sweep (model bench), the
                       model bench's transistor reads at 0, 30 and 60 fF, and the column bench's reads
  doc/read_waves.png   one read at typical (the column bench's 30 fF read, row 3): the sense node, the
                       follower's output on the column line and the DAC's top plate

Usage: python3 doc/datasheet_plots.py RUN_FOLDER "RUN NAME"
Every input is read from the run's folders; a missing file, figure or vector fails the script.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import waves  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
# the logs' figures are read as the tables read them
from datasheet_tables import DatasheetError, figures, need  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
COLUMN_CF = (0, 10, 20, 30, 40, 50, 60)  # fF on rows 0..6 of the column bench (row 7 repeats 30 fF)
READ_CF = (0, 30, 60)                    # fF of the model bench's transistor reads

# the run's folders can't give the plot (the tables' error, so that both scripts fail alike)
PlotError = DatasheetError


def sweep(path):
    """(cf_ff, code) arrays of the model bench's sweep table: a header line 'cf_ff code' (optional), then
    lines 'CF CODE'; '#' comments."""
    if not Path(path).is_file():
        raise PlotError(f"no sweep table {path}")
    rows = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if parts == ["cf_ff", "code"] and not rows:
            continue
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except (ValueError, IndexError):
            raise PlotError(f"{path}: the line {line!r} is not 'cf_ff code'") from None
    if len(rows) != 61:
        raise PlotError(f"{path}: {len(rows)} steps, not the 61 of 0 to 60 fF")
    cf, code = np.array(rows).T
    return cf, code


def corner_data(run):
    """{corner: (sweep cf, sweep code, read codes at READ_CF, column codes at COLUMN_CF)}."""
    data = {}
    for corner in CORNERS:
        model = Path(run) / "spec" / "model" / corner
        column = Path(run) / "spec" / "column" / corner
        cf, code = sweep(model / "model_sweep.dat")
        reads = need(figures(model / "command.log"), [f"code_tran_{c}" for c in READ_CF], model)
        codes = need(figures(column / "post.log"), [f"code{k}" for k in range(len(COLUMN_CF))], column)
        data[corner] = (cf, code, reads, codes)
    return data


def read_window(table, row):
    """(start, sampling instant, end) of the read of the given row (0-based) in a column waveform:
    from that read's c0 (samp's rise at the logic) to the next one, or to the table's end."""
    vddl = float(np.max(table["v(clk)"]))
    starts = waves.crossings(table["time"], table["v(samp_o)"], vddl / 2, "rise")
    if len(starts) <= row:
        raise PlotError(f"the column waveform holds {len(starts)} reads, not {row + 1}")
    start = starts[row]
    end = starts[row + 1] if len(starts) > row + 1 else table["time"][-1]
    vdda = float(np.max(table["v(xcol.xmac.tsamp_h)"]))
    falls = [t for t in waves.crossings(table["time"], table["v(xcol.xmac.tsamp_h)"], vdda / 2, "fall") if start < t < end]
    if not falls:
        raise PlotError(f"read {row}: no sampling instant (tsamp's fall) between {start:g} and {end:g} s")
    return start, falls[0], end


def plot_codes(data, run_name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colours = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    for corner, (cf, code, reads, codes) in data.items():
        ax.step(cf, code, where="mid", color=colours[corner], lw=1.2, label=f"{corner}: model, 1 fF sweep")
        ax.plot(READ_CF, reads, "o", mfc="none", color=colours[corner], ms=8,
                label=f"{corner}: transistors, one read (model bench)")
        ax.plot(COLUMN_CF, codes, "x", color=colours[corner], ms=6,
                label=f"{corner}: transistors, column bench")
    ax.set_xlabel("finger capacitance Cf (fF)")
    ax.set_ylabel("code")
    ax.set_title(f"Code against Cf (every analog block extracted; {run_name})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6.5, ncol=1, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def plot_read(table, run_name, out, row=3):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    start, sample, end = read_window(table, row)
    keep = (table["time"] >= start - 20e-9) & (table["time"] <= end)
    t = (table["time"][keep] - start) * 1e6
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    ax.plot(t, table[f"v(plate{row})"][keep], label="sense node (sns, row 3, Cf 30 fF)")
    ax.plot(t, table["v(xcol.xmac.col)"][keep], label="follower output (column line)")
    ax.plot(t, table["v(xcol.xmac.top)"][keep], label="DAC top plate")
    ax.axvline((sample - start) * 1e6, color="grey", ls=":", lw=1, label="sampling instant (tsamp falls)")
    ax.set_xlabel("time from the read's c0 (us)")
    ax.set_ylabel("V")
    ax.set_title(f"One read at typ (every analog block extracted; {run_name})", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


WAVES = ["v(clk)", "v(samp_o)", "v(xcol.xmac.tsamp_h)", "v(plate3)", "v(xcol.xmac.col)", "v(xcol.xmac.top)"]


def main(argv):
    if len(argv) != 3:
        raise PlotError("usage: datasheet_plots.py RUN_FOLDER 'RUN NAME'")
    run, run_name = argv[1], argv[2]
    data = corner_data(run)
    table = waves.load(os.path.join(run, "spec", "column", "typ", "column.dat"), WAVES)
    plot_codes(data, run_name, "doc/code_vs_cf.png")
    plot_read(table, run_name, "doc/read_waves.png")
    print("wrote doc/code_vs_cf.png and doc/read_waves.png")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
