import pytest

import synth
from measure import mismatch
from measure.reads import NAMES
from measure.waves import WaveError, load


def test_one_read(tmp_path):
    path = synth.write(tmp_path / "m.dat", synth.column_table([37], [1.31]))
    out = mismatch.figures(load(path, NAMES), 3.3, 1.2)
    assert out == {"code": 37, "vsample": pytest.approx(1.31)}


def test_no_read_fails(tmp_path):
    columns = synth.column_table([37], [1.31])
    columns["v(done)"][:] = 0.0
    path = synth.write(tmp_path / "m.dat", columns)
    with pytest.raises(WaveError):
        mismatch.figures(load(path, NAMES), 3.3, 1.2)
