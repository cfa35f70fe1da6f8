import subprocess
import sys
from pathlib import Path

import pytest

from measure import dac_coupling
from measure.dac_coupling import CouplingError, figures

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "dac_coupling.spice"
PER = {5: 0.30, 4: 0.35, 3: 0.40, 2: 0.45, 1: 0.50, 0: 0.55}   # fF a unit, as the case is written
CU = 1.5 * 1.8 * 1.8 + 0.04 * 4 * 1.8                           # fF


def expected_msb(per):
    n = dac_coupling.UNITS
    num = sum(n[k] * (per[5] - per[k]) for k in n if k != 5)
    return 32 * num / sum(n[k] * (CU + per[k]) for k in n)


def test_known_answer():
    rows, figs = figures(CASE.read_text())
    got = {k: unit * 1e15 for k, _, _, unit in rows}
    assert got == pytest.approx(PER, abs=1e-9)
    assert figs["spread_pct"] == pytest.approx(100 * (0.55 / 0.30 - 1))
    assert figs["msb_error_lsb"] == pytest.approx(-0.263527, abs=1e-5)
    assert figs["msb_error_lsb"] == pytest.approx(expected_msb(PER))
    assert figs["unit_ff"] == pytest.approx(5.148)


def test_reverse_order_flips_the_sign():
    # the largest share on bit 5, the smallest on bit 0: the same spread, the MSB heavy
    text = CASE.read_text()
    swap = {"xdac_bp5 6.0e-15": "xdac_bp5 10.0e-15", "xdac_bp5 top 3.6e-15": "xdac_bp5 top 7.6e-15",
            "xdac_bp0 0.55e-15": "xdac_bp0 0.30e-15", "xdac_bp1 1.0e-15": "xdac_bp1 0.8e-15"}
    for a, b in swap.items():
        assert a in text
        text = text.replace(a, b)
    per = {**PER, 5: 0.55, 0: 0.30, 1: 0.40}
    rows, figs = figures(text)
    assert figs["spread_pct"] == pytest.approx(100 * (0.55 / 0.30 - 1))
    assert figs["msb_error_lsb"] == pytest.approx(expected_msb(per))
    assert figs["msb_error_lsb"] > 0.2


def test_swapped_bits_are_seen():
    # bit 4's coupling put on bit 3's net and the reverse: each per-unit share moves by far more than 2
    text = CASE.read_text().replace("top xdac_bp4 5.6e-15", "top xdac_bpX 5.6e-15")
    text = text.replace("top xdac_bp3 3.2e-15", "top xdac_bp4 3.2e-15").replace("xdac_bpX", "xdac_bp3")
    rows, _ = figures(text)
    got = {k: unit * 1e15 for k, _, _, unit in rows}
    assert got[4] == pytest.approx(0.20) and got[3] == pytest.approx(0.70)


def test_equal_shares_give_no_error():
    text = CASE.read_text()
    for a, b in {"6.0e-15": "8.0e-15", "3.6e-15": "4.8e-15", "5.6e-15": "6.4e-15", "3.2e-15": "3.2e-15",
                 "1.8f": "1.6f", "1.0e-15": "0.8e-15", "0.55e-15": "0.4e-15"}.items():
        text = text.replace(a, b)
    _, figs = figures(text)
    assert figs["spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figs["msb_error_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("edit, message", [
    (("Cw5 top xdac_bp2 1.8f", ""), "no capacitance between top and xdac_bp2"),
    (("X2 top xdac_bp5", "X2 top xdac_bp4"), "bit 5 has 31 units"),
    (("Cw6 top xdac_bp1 1.0e-15", "Cw6 top xdac_bp1 one"), "can't read the number"),
    (("Cw9 VSS top 15e-15", "Cw9 VSS top"), "two nets and a value"),
    (("Cw10 xdac_bp4", "%% xdac_bp4"), "can't read the line"),
])
def test_garbled_input_fails(edit, message):
    text = CASE.read_text()
    assert edit[0] in text
    with pytest.raises(CouplingError, match=message):
        figures(text.replace(edit[0], edit[1]))


def test_missing_net_fails():
    text = "\n".join(l for l in CASE.read_text().splitlines() if "xdac_bp0" not in l)
    with pytest.raises(CouplingError, match="no net xdac_bp0"):
        figures(text)


def test_command_line(tmp_path):
    run = [sys.executable, "-m", "measure.dac_coupling"]
    ok = subprocess.run(run + [str(CASE)], cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    assert "bit 5: top to xdac_bp5 9.6000 fF over 32 units, 0.3000 fF a unit" in ok.stdout
    assert "msb_error_lsb=-0.2635" in ok.stdout
    missing = subprocess.run(run + [str(tmp_path / "none.spice")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 1 and "no file" in missing.stderr
