import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

T = 250e-9


def table(starts, vdd=3.3, vddl=1.2):
    """A waveform with reads starting at the given c0 times: samp high 2T from c0, tsamp falls at 1.5T."""
    time = np.arange(0.0, starts[-1] + 8 * T, 1e-9)
    samp = np.zeros_like(time)
    tsamp = np.zeros_like(time)
    for c0 in starts:
        samp[(time >= c0) & (time < c0 + 2 * T)] = vddl
        tsamp[(time >= c0) & (time < c0 + 1.5 * T)] = vdd
    clk = np.where((time % T) < T / 2, vddl, 0.0)
    return {"time": time, "v(clk)": clk, "v(samp_o)": samp, "v(xcol.xmac.tsamp_h)": tsamp}


def test_the_read_window_is_that_rows_read_with_its_sampling_instant():
    starts = [0.3e-6 + k * 8 * T for k in range(5)]
    start, sample, end = plots.read_window(table(starts), 3)
    assert start == pytest.approx(starts[3], abs=1e-9)
    assert sample == pytest.approx(starts[3] + 1.5 * T, abs=1e-9)
    assert end == pytest.approx(starts[4], abs=1e-9)


def test_a_read_the_waveform_lacks_fails():
    with pytest.raises(plots.PlotError):
        plots.read_window(table([0.3e-6, 0.3e-6 + 8 * T]), 3)


def test_the_sweep_table_reads_61_steps_and_refuses_garbled_or_short_ones(tmp_path):
    good = tmp_path / "sweep.dat"
    good.write_text("# cf_ff code\n" + "".join(f"{c} {30 + c // 4}\n" for c in range(61)))
    cf, code = plots.sweep(good)
    assert cf[0] == 0 and cf[-1] == 60 and code[40] == 40
    headed = tmp_path / "headed.dat"
    headed.write_text("cf_ff code\n" + "".join(f"{c} {60 - c}\n" for c in range(61)))
    cf, code = plots.sweep(headed)
    assert cf[10] == 10 and code[10] == 50
    short = tmp_path / "short.dat"
    short.write_text("".join(f"{c} 30\n" for c in range(60)))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("30 37", "30 x"))
    late_header = tmp_path / "late_header.dat"
    late_header.write_text("0 30\ncf_ff code\n" + "".join(f"{c} 30\n" for c in range(1, 61)))
    for path in (short, garbled, late_header, tmp_path / "missing.dat"):
        with pytest.raises(plots.PlotError):
            plots.sweep(path)


def test_a_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("code0 = 33\ncode1 = 39\n")
    assert plots.need(plots.figures(log), ["code0", "code1"], log) == [33.0, 39.0]
    with pytest.raises(plots.PlotError):
        plots.need(plots.figures(log), ["code0", "code2"], log)
