import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synth
from measure import noise
from measure.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(synth.__file__).parent
KT27 = noise.K_B * 300.15
FREQ = np.logspace(1, 10, 181)           # 10 Hz to 10 GHz, 20 a decade
FREQ_PAIR = np.logspace(1, 11, 201)      # 10 Hz to 100 GHz
TERMS = {"c0_ff": 35.0, "fol_gain": 0.99, "chold_n_ff": 26.0, "att": 0.9, "chold_p_ff": 26.0, "ctop_ff": 356.0}


def white(level, freq=FREQ):
    return freq, np.full_like(freq, level)


def test_white_noise_integrates_to_its_band():
    f, d = white(1e-8)
    assert noise.integrate_power(f, d) == pytest.approx(1e-16 * (1e10 - 10), rel=1e-3)
    assert noise.integrate_power(f, d, f_hi=2.5e9) == pytest.approx(1e-16 * (2.5e9 - 10), rel=1e-3)


def test_a_single_pole_integrates_to_pi_over_two_times_its_pole():
    fp, s0 = 1e7, 2e-8
    d = s0 / np.sqrt(1 + (FREQ / fp) ** 2)
    assert noise.integrate_power(FREQ, d) == pytest.approx(s0 ** 2 * math.pi / 2 * fp, rel=0.01)


def test_flicker_integrates_to_its_log():
    a = 1e-10        # density^2 = a/f
    d = np.sqrt(a / FREQ)
    assert noise.integrate_power(FREQ, d, f_hi=1e3) == pytest.approx(a * math.log(100), rel=1e-3)


def test_a_band_beyond_the_table_fails():
    f, d = white(1e-8)
    with pytest.raises(WaveError):
        noise.integrate_power(f, d, f_hi=2e10)


def test_frequencies_that_do_not_rise_fail():
    f, d = white(1e-8)
    with pytest.raises(WaveError):
        noise.integrate_power(f[::-1], d)


SHARES = {"xsa": 0.12e-3, "xs1": 0.01e-3, "xl4": 0.02e-3, "xcb": 0.04e-3, "xadc": 0.3e-3, "rvcm": 0.01e-3}


def figures(terms=TERMS, shares=SHARES, pair=1e-8, t_int=0.2e-9, temp=27.0, vdd=3.3):
    return noise.figures(dict(terms), dict(shares), white(pair, FREQ_PAIR), t_int, vdd, temp)


def test_known_terms():
    out = figures()
    att = 0.9
    assert out["sense_ktc_mv"] == pytest.approx(math.sqrt(KT27 / 35e-15) * 0.99 * 1e3, rel=1e-6)
    assert out["sense_ktc_mv"] == pytest.approx(0.3406, abs=2e-4)
    assert out["dac_ktc_mv"] == pytest.approx(math.sqrt(KT27 / 356e-15) / att * 1e3, rel=1e-6)
    assert out["cmp_hold_mv"] == pytest.approx(math.sqrt(2 * KT27 / 26e-15) / att * 1e3, rel=1e-6)
    # the sites (xs1 and a block of load rows among them) and colbias, not the ADC core's switches nor
    # the bench's vcm reference
    assert out["follower_mv"] == pytest.approx(math.sqrt(0.12 ** 2 + 0.01 ** 2 + 0.02 ** 2 + 0.04 ** 2), rel=1e-9)
    assert out["switches_adc_in_mv"] == pytest.approx(0.3, rel=1e-9)
    # the pair's white 10 nV/rtHz up to 1/(2 * 0.2 ns) = 2.5 GHz
    assert out["f_eval_ghz"] == pytest.approx(2.5, rel=1e-9)
    assert out["cmp_pair_mv"] == pytest.approx(math.sqrt(1e-16 * 2.5e9) / att * 1e3, rel=1e-3)
    parts = ["follower_mv", "sense_ktc_mv", "dac_ktc_mv", "cmp_pair_mv", "cmp_hold_mv"]
    assert out["noise_mv"] == pytest.approx(math.sqrt(sum(out[p] ** 2 for p in parts)), rel=1e-9)
    assert out["noise_lsb"] == pytest.approx(out["noise_mv"] / (3300 / 64), rel=1e-9)


def test_the_temperature_is_the_corners():
    hot, cold = figures(temp=85.0), figures(temp=-40.0)
    ratio = math.sqrt((85 + 273.15) / (-40 + 273.15))
    assert hot["sense_ktc_mv"] / cold["sense_ktc_mv"] == pytest.approx(ratio, rel=1e-9)


def test_a_longer_integration_gives_less_pair_noise():
    short, long = figures(t_int=0.1e-9), figures(t_int=0.4e-9)
    assert short["cmp_pair_mv"] / long["cmp_pair_mv"] == pytest.approx(2.0, rel=1e-3)


def test_a_smaller_attenuation_raises_the_terms_it_refers():
    out = figures(terms=dict(TERMS, att=0.45))
    base = figures()
    for name in ("dac_ktc_mv", "cmp_pair_mv", "cmp_hold_mv"):
        assert out[name] == pytest.approx(2 * base[name], rel=1e-6)
    for name in ("sense_ktc_mv", "follower_mv"):
        assert out[name] == pytest.approx(base[name], rel=1e-9)


@pytest.mark.parametrize("name,value", [("att", 9.7e8), ("c0_ff", -35.0), ("ctop_ff", 0.0), ("fol_gain", 0.0),
                                        ("chold_p_ff", 9.7e8)])
def test_a_probe_that_gave_no_capacitance_or_gain_fails(name, value):
    with pytest.raises(WaveError):
        figures(terms=dict(TERMS, **{name: value}))


def ramp(t0, slope_v_per_ns, time, vdd):
    return np.clip(vdd - slope_v_per_ns * (time - t0) * 1e9 * (time > t0), 0, vdd)


@pytest.mark.parametrize("fast", ["o1", "o2"])
def test_integration_time_takes_the_first_output_in_either_order(fast):
    vdd = 3.3
    time = np.arange(0, 3e-9, 1e-12)
    cke = np.clip((time - 1.0e-9) / 0.2e-9, 0, 1) * vdd       # crosses VDDA/2 at 1.1 ns
    quick = ramp(1.1e-9, 2.5, time, vdd)                       # 0.5 V down at 1.3 ns
    slow = ramp(1.1e-9, 1.0, time, vdd)                        # 0.5 V down at 1.6 ns
    o1, o2 = (quick, slow) if fast == "o1" else (slow, quick)
    assert noise.integration_time(time, cke, o1, o2, vdd) == pytest.approx(0.2e-9, abs=2e-12)


def test_a_comparator_that_does_not_evaluate_fails():
    vdd = 3.3
    time = np.arange(0, 3e-9, 1e-12)
    flat = np.full_like(time, vdd)
    with pytest.raises(WaveError):
        noise.integration_time(time, np.zeros_like(time), flat, flat, vdd)
    cke = np.where(time > 1e-9, vdd, 0.0)
    with pytest.raises(WaveError):
        noise.integration_time(time, cke, flat, flat, vdd)


def write_terms(path, lines):
    path.write_text("".join(line + "\n" for line in lines), encoding="ascii")
    return path


def test_terms_are_read(tmp_path):
    path = write_terms(tmp_path / "t.txt", [f"{k} = {v}" for k, v in TERMS.items()])
    assert noise.read_terms(path) == TERMS


@pytest.mark.parametrize("bad", ["c0_ff = $&c0_ff", "c0_ff = ", "c0_ff 35", "c0_ff = nan", "c0_ff = 35 fF"])
def test_a_garbled_or_failed_term_fails(tmp_path, bad):
    lines = [f"{k} = {v}" for k, v in TERMS.items() if k != "c0_ff"] + [bad]
    with pytest.raises(WaveError):
        noise.read_terms(write_terms(tmp_path / "t.txt", lines))


def test_a_missing_or_repeated_term_fails(tmp_path):
    lines = [f"{k} = {v}" for k, v in TERMS.items() if k != "ctop_ff"]
    with pytest.raises(WaveError, match="ctop_ff"):
        noise.read_terms(write_terms(tmp_path / "t.txt", lines))
    lines = [f"{k} = {v}" for k, v in TERMS.items()] + ["att = 0.5"]
    with pytest.raises(WaveError, match="twice"):
        noise.read_terms(write_terms(tmp_path / "t.txt", lines))
    with pytest.raises(WaveError):
        noise.read_terms(tmp_path / "none.txt")


def write_run(folder, pair=1e-8, drop=None):
    write_terms(folder / "noise_terms.txt", [f"{k} = {v}" for k, v in TERMS.items()])
    (folder / "noise_shares.txt").write_bytes((CASES / "noise_shares.txt").read_bytes())
    synth.write(folder / "noise_pair.dat", {"frequency": FREQ_PAIR, "inoise_spectrum": np.full_like(FREQ_PAIR, pair)})
    time = np.arange(0, 3e-9, 1e-12)
    cke = np.clip((time - 1.0e-9) / 0.2e-9, 0, 1) * 3.3
    synth.write(folder / "noise_cmp_tran.dat", {"time": time, "v(cck)": cke, "v(xcmpa.cke)": cke,
                                                "v(xcmpa.o1)": ramp(1.1e-9, 2.5, time, 3.3),
                                                "v(xcmpa.o2)": ramp(1.1e-9, 1.0, time, 3.3)})
    if drop:
        (folder / drop).unlink()


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_the_post_script_prints_the_total(tmp_path):
    write_run(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["t_int_ns"]) == pytest.approx(0.2, abs=2e-3)
    # tests/cases/noise_shares.txt: the selected site's sources 3 and 4 uV (5 uV), another site's
    # 12 uV, colbias's 0 and 0; the core's 0.3 mV stay out
    assert float(printed["follower_mv"]) == pytest.approx(0.013, rel=1e-4)
    assert float(printed["switches_adc_in_mv"]) == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("drop", ["noise_terms.txt", "noise_shares.txt", "noise_pair.dat", "noise_cmp_tran.dat"])
def test_a_missing_file_fails(tmp_path, drop):
    write_run(tmp_path, drop=drop)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "noise_mv" not in done.stdout


def test_a_garbled_spectrum_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_pair.dat").write_bytes((CASES / "garbled.dat").read_bytes())
    assert post(tmp_path).returncode != 0


def shares_text(lines, total):
    return "".join(f"{name} = {value:.10e}\n" for name, value in lines) + f"onoise_total = {total:.10e}\n"


def test_shares_add_the_sources_not_the_devices_totals(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(shares_text([
        ("inoise_total_n.xsa.x0.nsg13_hv_nmos_idid", 9.0),          # input-referred: not read
        ("onoise_total_n.xsa.x0.nsg13_hv_nmos", 0.5),               # a device's total: not used
        ("onoise_total_n.xsa.x0.nsg13_hv_nmos_idid", 3e-6),
        ("onoise_total_n.xsa.x0.nsg13_hv_nmos_flicker", 0.0),
        ("onoise_total_n.xsa.x0.nsg13_hv_nmos_flicker", 4e-6),      # two sources of one label both count
        ("onoise_total_rvcm", 0.2),
        ("onoise_total_rvcm_thermal", 12e-6),
    ], 13e-6), encoding="ascii")
    shares = noise.read_shares(path)
    assert shares["xsa"] == pytest.approx(5e-6, rel=1e-9)
    assert shares["rvcm"] == pytest.approx(12e-6, rel=1e-9)


def test_shares_that_miss_the_total_fail(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(shares_text([("onoise_total_n.xsa.x0.m", 1.0), ("onoise_total_n.xsa.x0.m_idid", 3e-6)], 6e-6),
                    encoding="ascii")
    with pytest.raises(WaveError, match="add up"):
        noise.read_shares(path)


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-6\n", "onoise_total_n.xsa.m = 1\nonoise_total_n.xsa.m_idid = abc\n"])
def test_empty_or_garbled_shares_fail(tmp_path, text):
    path = tmp_path / "s.txt"
    path.write_text(text, encoding="ascii")
    with pytest.raises(WaveError):
        noise.read_shares(path)


def test_the_pair_copy_has_the_comparators_sizes():
    """benches/noise.sp integrates the noise of a copy of the comparator's tail and input pair: the
    copy's w and l must be those of M0, M1 and M2 in cells/comparator.sch."""
    import re
    from conftest import ROOT
    sch = (ROOT / "cells" / "comparator.sch").read_text()
    deck = (ROOT / "benches" / "noise.sp").read_text()

    def sizes(text, pattern):
        hit = re.search(pattern, text, re.M)
        assert hit, pattern
        fields = dict(re.findall(r"\b(w|l)=(\S+?)(?=[\s}])", hit.group(0)))
        return fields["w"], fields["l"]

    for copy, device in (("xp0", "M0"), ("xp1", "M1"), ("xp2", "M2")):
        assert sizes(deck, rf"^{copy} .*$") == sizes(sch, rf"\{{name={device} [^}}]*\}}")
