import os
import subprocess
import sys
from pathlib import Path

import pytest

import synth
from measure import macro_read
from measure.reads import ADC_IN, TSAMP
from measure.waves import WaveError, load

VDD, VDDL = 3.3, 1.2
LSB = VDD / 64
ROOT = Path(__file__).resolve().parent.parent


def macro_table(codes, volts):
    """synth's column table of len(codes) reads, under the macro bench's names."""
    table = synth.column_table(codes, volts, VDD, VDDL, c0_first=375e-9)
    table[macro_read.MACRO_TSAMP] = table.pop(TSAMP)
    table[macro_read.MACRO_ADC_IN] = table.pop(ADC_IN)
    for row in range(8):
        del table[f"v(plate{row})"]
    del table["i(vdda)"], table["i(vddl)"]
    return table


def run_figures(tmp_path, codes, volts):
    path = synth.write(tmp_path / "macro_read.dat", macro_table(codes, volts))
    return macro_read.figures(load(path, macro_read.NAMES), VDD, VDDL)


def test_two_right_reads(tmp_path):
    # 0 fF: 29.5 LSB on adc_in, ideal 63 - 29 = 34; 60 fF: 10.5 LSB, ideal 53
    out = run_figures(tmp_path, [34, 53], [29.5 * LSB, 10.5 * LSB])
    assert out["vsample0"] == pytest.approx(29.5 * LSB, abs=1e-6)
    assert out["vsample1"] == pytest.approx(10.5 * LSB, abs=1e-6)
    assert (out["ideal0"], out["ideal1"]) == (34, 53)
    assert (out["code0"], out["code1"]) == (34, 53)
    assert out["conv_error_lsb"] == 0
    assert out["span_codes"] == 19
    assert out["dv_lsb"] == pytest.approx(19.0, abs=1e-4)


def test_the_ideal_code_turns_at_the_code_edge(tmp_path):
    # 3 mV either side of 20 LSB: N = 20 above it (ideal 43), 19 below it (ideal 44)
    out = run_figures(tmp_path, [43, 43], [20 * LSB + 3e-3, 20 * LSB - 3e-3])
    assert (out["ideal0"], out["ideal1"]) == (43, 44)
    assert (out["conv_error0_lsb"], out["conv_error1_lsb"]) == (0, 1)
    assert out["conv_error_lsb"] == 1


@pytest.mark.parametrize("codes,each", [([36, 52], (2, 1)), ([35, 51], (1, 2))])
def test_the_worst_read_is_found_first_or_last(tmp_path, codes, each):
    out = run_figures(tmp_path, codes, [29.5 * LSB, 10.5 * LSB])
    assert (out["conv_error0_lsb"], out["conv_error1_lsb"]) == each
    assert out["conv_error_lsb"] == 2


def test_codes_that_run_backwards_give_a_negative_span(tmp_path):
    out = run_figures(tmp_path, [53, 34], [10.5 * LSB, 29.5 * LSB])
    assert out["span_codes"] == -19
    assert out["dv_lsb"] == pytest.approx(-19.0, abs=1e-4)
    assert out["conv_error_lsb"] == 0


def test_one_read_fails(tmp_path):
    with pytest.raises(WaveError, match="reads in the table"):
        run_figures(tmp_path, [34], [29.5 * LSB])


def test_a_table_without_adc_in_fails(tmp_path):
    table = macro_table([34, 53], [29.5 * LSB, 10.5 * LSB])
    del table[macro_read.MACRO_ADC_IN]
    path = synth.write(tmp_path / "macro_read.dat", table)
    with pytest.raises(WaveError, match="adc_in"):
        load(path, macro_read.NAMES)


def test_a_code_between_levels_fails(tmp_path):
    table = macro_table([34, 53], [29.5 * LSB, 10.5 * LSB])
    table["v(code3)"][:] = VDDL / 2
    path = synth.write(tmp_path / "macro_read.dat", table)
    with pytest.raises(WaveError, match="between levels"):
        macro_read.figures(load(path, macro_read.NAMES), VDD, VDDL)


@pytest.mark.parametrize("case", [None, "empty.dat", "garbled.dat", "ragged.dat"])
def test_a_missing_or_garbled_table_fails(tmp_path, monkeypatch, case):
    if case:
        (tmp_path / "macro_read.dat").write_bytes((Path(synth.__file__).parent / case).read_bytes())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(WaveError):
        macro_read.main()


def test_the_post_script_prints_the_row_figure(tmp_path):
    synth.write(tmp_path / "macro_read.dat", macro_table([35, 53], [29.5 * LSB, 10.5 * LSB]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.2")
    done = subprocess.run([sys.executable, "-m", "measure.macro_read"], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=True)
    assert "conv_error_lsb = 1\n" in done.stdout
    assert "span_codes = 18\n" in done.stdout


def test_the_post_script_exits_non_zero_without_a_table(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.2")
    done = subprocess.run([sys.executable, "-m", "measure.macro_read"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "conv_error_lsb" not in done.stdout
