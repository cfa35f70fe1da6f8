import numpy as np
import pytest

from measure.waves import WaveError, at, crossings, env_float, load

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_crossings_interpolates_linearly():
    t = np.array([0.0, 10.0])
    v = np.array([0.0, 4.0])
    assert crossings(t, v, 1.0, "rise") == pytest.approx([2.5])


def test_at_outside_the_table_fails():
    t = np.array([0.0, 1.0])
    with pytest.raises(WaveError):
        at(t, t, 2.0)


@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "empty.dat", "absent.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveError):
        load(CASES / name, ["v(clk)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(a)\n0 0\n1 1\n2 2\n")
    with pytest.raises(WaveError):
        load(path, ["v(b)"])
    assert load(path, ["v(a)"])["v(a)"] == pytest.approx([0, 1, 2])


def test_nan_in_table_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("time v(a)\n0 0\n1 nan\n2 2\n")
    with pytest.raises(WaveError):
        load(path, ["v(a)"])


def test_env_float(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert env_float("SIGNOFF_VDD") == 3.3
    monkeypatch.setenv("SIGNOFF_VDD", "x")
    with pytest.raises(WaveError):
        env_float("SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(WaveError):
        env_float("SIGNOFF_VDD")
