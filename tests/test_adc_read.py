import os
import subprocess
import sys
from pathlib import Path

import pytest

import adc_synth
import synth
from measure import adc_read
from measure.waves import WaveError, load

VDD, VDDL = 3.3, 1.2
LSB = VDD / 64
MV = 1e-3
ROOT = Path(__file__).resolve().parent.parent


def volts(edge_offsets_mv=(-3, -3, -3, -3)):
    """Four mid-code reads and four near a code edge (offset in mV from the edge), alternating."""
    mid = [10.5, 16.5, 23.5, 29.5]
    edges = [13, 20, 26, 32]
    out = []
    for m, n, off in zip(mid, edges, edge_offsets_mv):
        out += [m * LSB, n * LSB + off * MV]
    return out


def run_figures(tmp_path, levels, **kw):
    table, made = adc_synth.adc_table(levels, VDD, VDDL, **kw)
    path = synth.write(tmp_path / "adc_read.dat", table)
    return adc_read.figures(load(path, adc_read.NAMES), VDD, VDDL), made


# att 0.9, e = -2 mV, t_c = +1 mV: a read decides 1 above the trial level less 1/0.9 mV. Reads 1.0 mV and
# 1.222 mV below an edge put the decision at that edge at vcm - top = 1.1 and 0.9 mV: either side of t_c.
TIGHT = (-1.0, -1.2222, -1.0, -1.2222)


def test_known_shifts_and_attenuation(tmp_path):
    out, _ = run_figures(tmp_path, volts(TIGHT))
    assert out["att"] == pytest.approx(0.9, abs=1e-6)
    assert out["top_shift_mv"] == pytest.approx(-2 / 0.9, abs=0.01)
    assert out["cmp_lower_mv"] == pytest.approx(0.9, abs=0.01)
    assert out["cmp_upper_mv"] == pytest.approx(1.1, abs=0.01)
    assert out["cmp_shift_mv"] == pytest.approx(1 / 0.9, abs=0.01)
    assert out["thr_shift_mv"] == pytest.approx(-1 / 0.9, abs=0.01)
    assert out["cmp_wrong_side"] == 0
    # the reads 1.0 mV below an edge lie above the shifted threshold: their codes are one higher N
    assert out["conv_error_lsb"] == 1
    # (1.0 mV below: reads 1 and 5 decide the edge; 1.22 mV below: reads 3 and 7 don't)
    assert [out[f"code{k}"] for k in (1, 3, 5, 7)] == [50, 44, 37, 32]
    assert [out[f"ideal{k}"] for k in (1, 3, 5, 7)] == [51, 44, 38, 32]
    assert out["sample_kick_mv"] == pytest.approx(0.0, abs=1e-6)


def test_the_signs_of_the_parts_follow_the_plate_and_the_comparator(tmp_path):
    # the plate 2 mV high and the comparator's threshold at -1 mV: both parts change sign
    levels = [v + 2 * 1.111e-3 for v in volts(TIGHT)]
    out, _ = run_figures(tmp_path, levels, e=2e-3, t_c=-1e-3)
    assert out["top_shift_mv"] == pytest.approx(2 / 0.9, abs=0.01)
    assert out["cmp_shift_mv"] == pytest.approx(-1 / 0.9, abs=0.02)
    assert out["thr_shift_mv"] == pytest.approx(1 / 0.9, abs=0.02)


def test_another_attenuation_is_fitted(tmp_path):
    out, _ = run_figures(tmp_path, volts(), att=0.75, e=0.0, t_c=0.0)
    assert out["att"] == pytest.approx(0.75, abs=1e-6)
    assert out["top_shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_a_drifting_plate_prints_its_range(tmp_path):
    out, _ = run_figures(tmp_path, volts(), e=0.0, t_c=0.0, drift=-0.3e-3)
    # e_k = -0.3 mV * k: the steps see it, so att is fitted a little off; the range is 0 to -1.5 mV of plate
    assert out["top_shift_max_mv"] - out["top_shift_min_mv"] == pytest.approx(1.5 / 0.9, rel=0.1)
    assert out["top_shift_mv"] < 0


def test_codes_and_voltages_are_printed_in_read_order(tmp_path):
    levels = volts()
    out, made = run_figures(tmp_path, levels)
    for k, level in enumerate(levels):
        assert out[f"vsample{k}"] == pytest.approx(level, abs=1e-6)
        assert out[f"code{k}"] == 63 - made[k][1]
    assert [out[f"code{k}"] for k in range(8)] == [53, 51, 47, 44, 40, 38, 34, 32]


@pytest.mark.parametrize("first,last", [(2, -1), (-1, 2)])
def test_the_worst_conversion_error_is_found_first_or_last(tmp_path, first, last):
    levels = volts()
    codes = [53, 51, 47, 44, 40, 38, 34, 32]
    codes[0] += first
    codes[7] += last
    out, _ = run_figures(tmp_path, levels, codes=codes)
    assert out["conv_error_lsb"] == 2


def test_the_kick_at_the_sampling_instant_is_read(tmp_path):
    out, _ = run_figures(tmp_path, volts(), kick=-5e-3)
    assert out["sample_kick_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert out["vsample0"] == pytest.approx(10.5 * LSB - 5e-3, abs=1e-6)
    # the plate held the settled input, which lies 5 mV above vsample: against vsample the threshold
    # is 5 mV lower
    plain, _ = run_figures(tmp_path, volts())
    assert out["top_shift_mv"] - plain["top_shift_mv"] == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("pairs,expect", [
    ([(-1e-3, 0), (2e-3, 1), (0.5e-3, 0), (1.5e-3, 1)], (1e-3, 0.5e-3, 1.5e-3, 0)),
    ([(1.5e-3, 1), (0.5e-3, 0), (2e-3, 1), (-1e-3, 0)], (1e-3, 0.5e-3, 1.5e-3, 0)),
    # one decision on the wrong side is counted, not hidden
    ([(-1e-3, 0), (3e-3, 1), (0.2e-3, 1), (1e-3, 0), (4e-3, 1)], (2e-3, 1e-3, 3e-3, 1)),
])
def test_comparator_threshold_in_any_order(pairs, expect):
    got = adc_read.comparator_threshold(pairs)
    assert got[:3] == pytest.approx(expect[:3], abs=1e-9)
    assert got[3] == expect[3]


def test_decisions_all_of_one_kind_fail():
    with pytest.raises(WaveError):
        adc_read.comparator_threshold([(1e-3, 1), (2e-3, 1)])


def test_a_trial_that_does_not_follow_the_decisions_fails(tmp_path):
    with pytest.raises(WaveError, match="tries"):
        run_figures(tmp_path, volts(), flip_trial=(3, 2))


def test_a_missing_evaluation_fails(tmp_path):
    with pytest.raises(WaveError, match="cclk"):
        run_figures(tmp_path, volts(), drop_cclk=7)


def test_a_comparator_between_levels_fails(tmp_path):
    with pytest.raises(WaveError, match="between levels"):
        run_figures(tmp_path, volts(), cmp_between=(0, 4))


def test_a_table_without_the_top_plate_fails(tmp_path):
    table, _ = adc_synth.adc_table(volts(), VDD, VDDL)
    del table["v(top)"]
    path = synth.write(tmp_path / "adc_read.dat", table)
    with pytest.raises(WaveError, match="top"):
        load(path, adc_read.NAMES)


def test_too_few_reads_fail(tmp_path):
    with pytest.raises(WaveError):
        run_figures(tmp_path, volts()[:6])


@pytest.mark.parametrize("case", [None, "empty.dat", "garbled.dat", "ragged.dat"])
def test_a_missing_or_garbled_table_fails(tmp_path, monkeypatch, case):
    if case:
        (tmp_path / "adc_read.dat").write_bytes((synth_dir() / case).read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(WaveError):
        adc_read.main()


def test_the_post_script_prints_the_row_figure(tmp_path):
    table, _ = adc_synth.adc_table(volts(), VDD, VDDL)
    synth.write(tmp_path / "adc_read.dat", table)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.2")
    done = subprocess.run([sys.executable, "-m", "measure.adc_read"], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=True)
    assert "conv_error_lsb = 0\n" in done.stdout
    assert "thr_shift_mv = " in done.stdout


def synth_dir():
    return Path(synth.__file__).parent
