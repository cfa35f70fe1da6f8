import numpy as np
import pytest

from measure.follower_ac import loop_figures
from measure.waves import WaveError


def two_pole(a0, p1, p2, freq):
    s = 2j * np.pi * freq
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def brute(a0, p1, p2):
    f = np.logspace(3, 10, 2_000_001)
    t = two_pole(a0, p1, p2, f)
    k = np.argmin(np.abs(np.abs(t) - 1))
    return f[k] / 1e6, 180 + np.degrees(np.angle(t[k]))


@pytest.mark.parametrize("p2", [50e6, 8e6])
def test_two_pole_loop(p2):
    freq = np.logspace(3, 10, 281)
    out = loop_figures(freq, two_pole(1000, 10e3, p2, freq))
    gbw, pm = brute(1000, 10e3, p2)
    assert out["dc_gain_db"] == pytest.approx(20 * np.log10(1000 / np.sqrt(1.01)), abs=0.01)
    assert out["gbw_mhz"] == pytest.approx(gbw, rel=0.02)
    assert out["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_phase_margin_falls_with_the_second_pole():
    freq = np.logspace(3, 10, 281)
    wide = loop_figures(freq, two_pole(1000, 10e3, 50e6, freq))["pm_deg"]
    near = loop_figures(freq, two_pole(1000, 10e3, 5e6, freq))["pm_deg"]
    assert wide > 75 > 60 > near


def test_an_inverted_loop_fails():
    freq = np.logspace(3, 10, 281)
    with pytest.raises(WaveError):
        loop_figures(freq, -two_pole(1000, 10e3, 50e6, freq))


def test_no_gain_fails():
    freq = np.logspace(3, 10, 281)
    with pytest.raises(WaveError):
        loop_figures(freq, two_pole(0.5, 10e3, 50e6, freq))
