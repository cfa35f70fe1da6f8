"""The model bench's measurements (measure/model.py) and the model's own parameter loader."""
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.waves import WaveError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3


# --- fits with a known answer --------------------------------------------------------------------

def test_plate_fit_gives_cs_and_c0():
    cs, c0 = 17.0, 35.0
    step = lambda cf: VDD * cs / (cf + c0)
    got = model.plate_fit(-0.01, -0.01 + step(0), -0.006, -0.006 + step(60), 60.0, VDD)
    assert got == pytest.approx((cs, c0), rel=1e-9)


def test_plate_fit_fails_when_the_step_grows_with_the_finger():
    with pytest.raises(WaveError):
        model.plate_fit(0.0, 0.6, 0.0, 1.6, 60.0, VDD)


def test_front_fit_gives_cp_and_qinj():
    cs, cp, qinj = 17.0, 18.0, 1.5
    cfs = np.array([0.0, 30.0, 60.0])
    v = (VDD * cs - qinj) / (cfs + cs + cp)
    got_cp, got_q, c0, res = model.front_fit(cfs, v, VDD, cs)
    assert got_cp == pytest.approx(cp, rel=1e-9)
    assert got_q == pytest.approx(qinj, rel=1e-9)
    assert c0 == pytest.approx(cs + cp, rel=1e-9)
    assert res < 1e-12


def test_front_fit_qinj_sign_follows_the_charge():
    # a charge added to the node (negative Qinj) lifts the sense node
    cs, cp = 17.0, 18.0
    cfs = np.array([0.0, 30.0, 60.0])
    v = (VDD * cs + 1.0) / (cfs + cs + cp)
    assert model.front_fit(cfs, v, VDD, cs)[1] == pytest.approx(-1.0, rel=1e-9)


def test_front_fit_fails_on_a_node_that_rises_with_the_finger():
    with pytest.raises(WaveError):
        model.front_fit([0, 30, 60], [0.6, 0.9, 1.6], VDD, 17.0)


def test_line_fit_gives_gain_and_offset():
    x = np.array([1.6, 0.86, 0.59])
    gain, offset, res = model.line_fit(x, 0.99 * x - 0.02)
    assert (gain, offset) == pytest.approx((0.99, -0.02), abs=1e-12)
    assert res < 1e-12


def test_dac_fit_from_a_log():
    m = model.measures((CASES / "model_dac.log").read_text(), model.DAC_NAMES)
    weights, att, shift = model.dac_fit(m, VDD)
    assert att == pytest.approx(0.9, rel=1e-9)
    assert shift == pytest.approx(-0.001, abs=1e-9)
    assert weights == pytest.approx([1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32, 1 / 64], rel=1e-9)


def test_dac_fit_fails_on_swapped_inputs():
    m = model.measures((CASES / "model_dac.log").read_text(), model.DAC_NAMES)
    m["vin_1"], m["vin_2"] = m["vin_2"], m["vin_1"]
    with pytest.raises(WaveError):
        model.dac_fit(m, VDD)


def comparator_table(offset, sense, dither=0.0, vddl=1.2):
    """clk at VDDA levels, 40 ns period, high 20 ns from 100 ns; inp ramps -20 to +20 mV past inn; out
    (held from each decision to the next) is 1 when sense*(inp - inn - offset) > 0; within dither of the
    offset the decision alternates."""
    time = np.arange(0.0, 1720e-9, 0.5e-9)
    clk = np.where((time >= 100e-9) & (((time - 100e-9) % 40e-9) < 20e-9), VDD, 0.0)
    inn = np.full_like(time, VDD / 2)
    inp = VDD / 2 - 0.02 + 0.04 * np.clip((time - 100e-9) / 1600e-9, 0, 1)
    out = np.zeros_like(time)
    level = 0.0
    k = 0
    for i, t in enumerate(time):
        if t >= 100e-9 and ((t - 100e-9) % 40e-9) < 0.5e-9 + 1e-15:
            diff = inp[i] - inn[i] - offset
            decision = sense * diff > 0
            if abs(diff) < dither:
                decision = k % 2 == 0
            level = vddl if decision else 0.0
            k += 1
        out[i] = level
    return time, clk, out, inp, inn


@pytest.mark.parametrize("offset", [-0.004, 0.006])
@pytest.mark.parametrize("sense", [1, -1])
def test_cmp_fit_gives_offset_and_sense(offset, sense):
    off, got_sense, band = model.cmp_fit(*comparator_table(offset, sense), VDD, 1.2)
    assert got_sense == sense
    assert off == pytest.approx(offset, abs=1e-3)
    assert band < 2e-3


def test_cmp_fit_takes_the_middle_of_a_dithering_band():
    off, sense, band = model.cmp_fit(*comparator_table(0.003, 1, dither=0.0025), VDD, 1.2)
    assert sense == 1
    assert off == pytest.approx(0.003, abs=1.5e-3)
    assert band > 4e-3


def test_cmp_fit_fails_without_a_flip():
    with pytest.raises(WaveError):
        model.cmp_fit(*comparator_table(0.05, 1), VDD, 1.2)


# --- the figures: decreases and the worst distance ------------------------------------------------

def test_code_decreases_counts_each_fall():
    assert model.code_decreases([30, 31, 31, 33]) == 0
    assert model.code_decreases([33, 31, 31, 30]) == 2
    assert model.code_decreases([30, 32, 31, 33, 32]) == 2


def test_worst_distance_either_order():
    a = {0: 33, 30: 47, 60: 52}
    worst_first = {0: 36, 30: 46, 60: 52}
    worst_last = {0: 33, 30: 48, 60: 49}
    assert model.worst_distance(a, worst_first) == 3
    assert model.worst_distance(worst_first, a) == 3
    assert model.worst_distance(a, worst_last) == 3
    assert model.worst_distance(worst_last, a) == 3
    assert model.worst_distance(a, dict(a)) == 0


def test_worst_distance_fails_on_unmatched_fingers():
    with pytest.raises(WaveError):
        model.worst_distance({0: 1, 30: 2}, {0: 1, 60: 2})


# --- missing or garbled inputs fail ---------------------------------------------------------------

def test_a_failed_measure_fails():
    with pytest.raises(WaveError):
        model.measures((CASES / "model_dac_failed.log").read_text(), model.DAC_NAMES)


def test_an_empty_log_fails():
    with pytest.raises(WaveError):
        model.measures("", ["pre_a"])


def test_a_short_sweep_fails():
    with pytest.raises(WaveError):
        model.parse_sweep((CASES / "model_sweep_short.txt").read_text())


def test_a_garbled_sweep_line_fails():
    text = "\n".join(f"sweep {cf} 40 1.0" for cf in range(61)) + "\nsweep_end\n"
    assert len(model.parse_sweep(text)) == 61
    with pytest.raises(WaveError):
        model.parse_sweep(text.replace("sweep 7 40 1.0", "sweep 7 4x 1.0"))
    with pytest.raises(WaveError):
        model.parse_sweep(text.replace("sweep_end", ""))


def test_params_file_misses_a_value(tmp_path):
    with pytest.raises(WaveError):
        model.write_params(tmp_path / "p", {"vdda_v": 3.3}, "typ")


# --- the model itself (Icarus), against the same equations written here --------------------------

def expected_code(cf, p):
    v = (p["vdda_v"] * p["cs_ff"] - p["qinj_fc"]) / (cf + p["cs_ff"] + p["cp_ff"])
    vin = p["fol_gain"] * v + p["fol_off_v"]
    b = 0
    for bit in range(5, -1, -1):
        trial = b | (1 << bit)
        level = p["vdda_v"] * sum(p[f"dac_w{i}"] for i in range(6) if trial >> i & 1)
        vdiff = -p["dac_att"] * (level - vin) - p["cmp_off_v"]
        if p["cmp_sign"] * vdiff >= 0:
            b = trial
    return 63 - b


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            values[line[0]] = float(line[1])
    return values


def test_model_codes_match_the_equations(tmp_path):
    sweep = model.model_sweep(str(tmp_path), str(CASES / "model_good.params"))
    p = read_params(CASES / "model_good.params")
    assert sweep == {cf: expected_code(cf, p) for cf in range(61)}
    assert model.code_decreases(sweep.values()) == 0
    assert sweep[60] - sweep[0] > 10


def test_model_with_a_reversed_comparator_keeps_every_bit(tmp_path):
    # reversed, the decision keeps each trial's bit while the input lies below the trial level; every
    # input of the sweep lies below VDDA/2, so N = 63 and the code is 0 at every finger
    sweep = model.model_sweep(str(tmp_path), str(CASES / "model_reversed.params"))
    p = read_params(CASES / "model_reversed.params")
    assert sweep == {cf: expected_code(cf, p) for cf in range(61)}
    assert set(sweep.values()) == {0}


@pytest.mark.parametrize("name", ["model_garbled.params", "model_missing.params", "no_such.params"])
def test_model_stops_on_a_bad_params_file(tmp_path, name):
    with pytest.raises(WaveError):
        model.model_sweep(str(tmp_path), str(CASES / name))


# --- d_cosim's path: each run in its own folder, the logic's file under a lower-case name -------------

def test_decks_under_a_root_with_capitals_name_no_capital_in_sim_args(tmp_path, monkeypatch):
    import re
    import shutil
    root = tmp_path / "CleanCI" / "Main"
    for part in ("benches", "cells"):
        shutil.copytree(f"{model.ROOT}/{part}", root / part)
    monkeypatch.setattr(model, "ROOT", str(root))
    jobs = model.decks("/h/Header.lib", "/n/Netlist.spice", "/s/Std.spice")
    cosim = 0
    for name, (text, links) in jobs.items():
        args = re.findall(r"sim_args\s*=\s*\[([^\]]*)\]", text)
        for arg in args:
            assert arg == arg.lower(), (name, arg)
            assert arg.strip('"').startswith("./cosim")
        assert len(args) == len(links)
        for target in links.values():
            assert target == str(root / "build" / "rtl" / "column_ctrl.vvp")
        cosim += len(args)
    # the three transistor reads and the ADC's conversions run the logic
    assert cosim == 4
    assert "l7={32*lsb+7m}" in jobs["adc"][0] and "wrdata adc.dat" in jobs["adc"][0]
    assert "$ROOT" not in "".join(text for text, _ in jobs.values())


def test_each_run_gets_its_own_folder_with_the_link(tmp_path, monkeypatch):
    target = tmp_path / "Logic.vvp"
    target.write_text("")
    seen = {}

    def fake_run(cmd, cwd, stdout, stderr, check):
        seen["cwd"] = cwd
        stdout.write("done\n")
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(model.subprocess, "run", fake_run)
    model.ngspice(str(tmp_path), "read_cf0", ("title\n", {"cosim0.vvp": str(target)}))
    run = tmp_path / "read_cf0"
    assert seen["cwd"] == str(run)
    assert (run / "cosim0.vvp").resolve() == target
    assert (run / ".spiceinit").is_file() and (run / "read_cf0.sp").is_file()


def test_a_missing_logic_file_fails(tmp_path):
    with pytest.raises(WaveError):
        model.ngspice(str(tmp_path), "read_cf0", ("title\n", {"cosim0.vvp": str(tmp_path / "none.vvp")}))


# --- the DAC's linearity and the ADC's threshold ---------------------------------------------------

IDEAL = [1 / 2, 1 / 4, 1 / 8, 1 / 16, 1 / 32, 1 / 64]


def test_ideal_weights_have_no_dnl_or_inl():
    dnl, inl = model.dac_linearity(IDEAL)
    assert len(dnl) == 63 and len(inl) == 64
    assert max(map(abs, dnl)) < 1e-12 and max(map(abs, inl)) < 1e-12


def test_a_heavy_msb_shows_at_the_mid_step():
    # bit 5 one LSB of 1/63 heavy: the step into 32 is wider, every other step narrower
    heavy = [IDEAL[0] + 1 / 64] + IDEAL[1:]
    dnl, inl = model.dac_linearity(heavy)
    worst = max(range(63), key=lambda k: abs(dnl[k]))
    assert worst == 31                 # dnl[31] is the step from 31 into 32
    assert dnl[31] > 0.9
    assert inl[0] == pytest.approx(0) and inl[63] == pytest.approx(0)
    assert inl[31] < 0 < inl[32]


def test_linearity_fails_on_a_missing_weight():
    with pytest.raises(WaveError):
        model.dac_linearity(IDEAL[:5])


def test_trials_of_a_search():
    assert model.trials(16) == [(32, False), (16, True), (24, False), (20, False), (18, False), (17, False)]
    assert model.trials(63)[-1] == (63, True)
    with pytest.raises(WaveError):
        model.trials(64)


def sar(vin, theta, vdda=VDD):
    """An ideal SAR search whose decision threshold is theta."""
    kept = 0
    for bit in range(5, -1, -1):
        trial = kept | (1 << bit)
        if vin - vdda * trial / 64 >= theta:
            kept = trial
    return kept


@pytest.mark.parametrize("theta", [-0.012, 0.004])
def test_threshold_fit_finds_a_shift_from_conversions_near_edges(theta):
    lsb = VDD / 64
    conv = [(n * lsb - d, None) for n, d in ((10, 0.014), (14, 0.010), (18, 0.006), (22, 0.002),
                                             (26, -0.002), (30, -0.006), (12, -0.010), (16, 0.018))]
    conv = [(v, sar(v, theta)) for v, _ in conv]
    got, band = model.threshold_fit(conv, IDEAL, VDD)
    assert abs(got - theta) <= band / 2 + 1e-12
    assert 0 < band <= 0.0041


def test_threshold_fit_fails_when_every_decision_goes_one_way():
    with pytest.raises(WaveError):
        model.threshold_fit([(0.0, 0), (0.001, 0)], IDEAL, VDD)
