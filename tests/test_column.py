import numpy as np
import pytest

import synth
from measure import column
from measure.reads import ideal_code
from measure.waves import WaveError, load
from measure.reads import NAMES

VDD, VDDL = 3.3, 1.2
LSB = VDD / 64
CODES = [20, 27, 32, 36, 39, 41, 43, 35]


def volts_for(codes, within=0.5):
    """adc_in levels whose ideal code is each code, placed `within` of an LSB above the level N*LSB."""
    return [(63 - code + within) * LSB for code in codes]


def figures(tmp_path, codes, volts, **kw):
    path = synth.write(tmp_path / "column.dat", synth.column_table(codes, volts, VDD, VDDL, **kw))
    return column.figures(load(path, NAMES + ["i(vdda)", "i(vddl)"] + column.PLATES), VDD, VDDL)


def test_known_reads(tmp_path):
    out = figures(tmp_path, CODES, volts_for(CODES))
    assert [out[f"code{k}"] for k in range(8)] == CODES
    assert out["span_codes"] == 23
    assert out["min_step_codes"] == 2
    assert out["read_cycles"] == 8
    assert out["conv_error_lsb"] == 0
    assert out["power_mw"] == pytest.approx(0.12, rel=1e-3)
    assert out["min_step_lsb"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("read", [0, 7])
def test_the_sense_node_dip_is_found_in_any_read(tmp_path, read):
    out = figures(tmp_path, CODES, volts_for(CODES), dip=(read, -0.31))
    assert out["sns_min_v"] == pytest.approx(-0.31, abs=1e-6)
    assert figures(tmp_path, CODES, volts_for(CODES))["sns_min_v"] == pytest.approx(0.0, abs=1e-9)


def test_a_table_without_the_sense_nodes_fails(tmp_path, monkeypatch):
    table = synth.column_table(CODES, volts_for(CODES), VDD, VDDL)
    del table["v(plate3)"]
    synth.write(tmp_path / "column.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(WaveError, match="plate3"):
        column.main()


def test_power_scales_and_has_the_right_sign(tmp_path):
    out = figures(tmp_path, CODES, volts_for(CODES), power_w=(2e-4, 0.0))
    assert out["power_mw"] == pytest.approx(0.2, rel=1e-3)
    assert out["power_vdda_mw"] == pytest.approx(0.2, rel=1e-3)
    assert out["power_vddl_mw"] == pytest.approx(0.0, abs=1e-9)
    out = figures(tmp_path, CODES, volts_for(CODES), power_w=(0.0, 5e-5))
    assert out["power_mw"] == pytest.approx(0.05, rel=1e-3)
    assert out["power_vddl_mw"] == pytest.approx(0.05, rel=1e-3)
    assert out["power_vdda_mw"] == pytest.approx(0.0, abs=1e-9)
    # unequal supplies in both orders land on their own supply
    out = figures(tmp_path, CODES, volts_for(CODES), power_w=(1e-4, 3e-5))
    assert (out["power_vdda_mw"], out["power_vddl_mw"]) == pytest.approx((0.1, 0.03), rel=1e-3)
    out = figures(tmp_path, CODES, volts_for(CODES), power_w=(3e-5, 1e-4))
    assert (out["power_vdda_mw"], out["power_vddl_mw"]) == pytest.approx((0.03, 0.1), rel=1e-3)


def test_a_code_that_comes_at_dones_fall_is_a_conversion_error(tmp_path):
    # the reader takes the code inside the done pulse; a logic that moves it late shows the old code
    out = figures(tmp_path, CODES, volts_for(CODES), code_edge="done_fall")
    assert out["code1"] == CODES[0]
    assert out["conv_error_lsb"] >= 5


def test_a_long_read_counts_nine_cycles(tmp_path):
    out = figures(tmp_path, CODES, volts_for(CODES), stretch_read=3)
    assert out["read_cycles"] == 9


@pytest.mark.parametrize("where", [0, 7])
def test_the_worst_conversion_error_is_found_first_or_last(tmp_path, where):
    codes = list(CODES)
    volts = volts_for(codes)
    codes[where] += 2
    out = figures(tmp_path, codes, volts)
    assert out["conv_error_lsb"] == 2


@pytest.mark.parametrize("order", ["first", "last"])
def test_the_least_step_is_found_in_either_place(tmp_path, order):
    codes = [20, 21, 26, 30, 34, 38, 42, 30] if order == "first" else [20, 24, 28, 32, 36, 40, 41, 30]
    out = figures(tmp_path, codes, volts_for(codes))
    assert out["min_step_codes"] == 1
    assert out["span_codes"] == 22 if order == "first" else 21


def test_a_falling_code_gives_a_negative_step(tmp_path):
    codes = [20, 27, 32, 31, 39, 41, 43, 35]
    out = figures(tmp_path, codes, volts_for(codes))
    assert out["min_step_codes"] == -1


def test_min_step_lsb_is_the_analog_step(tmp_path):
    volts = [1.60, 1.40, 1.25, 1.10, 0.98, 0.90, 0.85, 1.10]
    codes = [ideal_code(v, VDD) for v in volts]
    out = figures(tmp_path, codes, volts)
    assert out["min_step_lsb"] == pytest.approx(0.05 / LSB, rel=1e-6)
    assert out["conv_error_lsb"] == 0


def test_ideal_code():
    assert ideal_code(0.0, VDD) == 63
    assert ideal_code(LSB * 10.01, VDD) == 53
    assert ideal_code(LSB * 9.99, VDD) == 54
    assert ideal_code(VDD, VDD) == 0


def test_law_fit_finds_the_law():
    cf = [0, 10, 20, 30, 40, 50, 60]
    exact = [20 + 1250 * (1 / 31.4 - 1 / (31.4 + x)) for x in cf]
    c0, a, b, worst = column.law_fit(cf, exact)
    assert c0 == pytest.approx(31.4, rel=1e-3)
    assert worst < 1e-6
    assert column.law_fit(cf, synth.law_codes())[3] < 0.6


def test_law_fit_sees_a_code_off_the_law():
    codes = synth.law_codes()
    codes[3] += 3
    assert column.law_fit([0, 10, 20, 30, 40, 50, 60], codes)[3] > 1.5


def test_too_few_reads_fail(tmp_path):
    with pytest.raises(WaveError):
        figures(tmp_path, CODES[:7], volts_for(CODES[:7]))


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    with pytest.raises(WaveError):
        column.main()
