import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CONFIG = """kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = { vddl = 1.2 }
[[corner]]
name = "hot"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
params = { vddl = 1.08 }
[[bench]]
name = "a_tb"
deck = "a.sp"
[[bench]]
name = "idle_tb"
deck = "idle.sp"
[[spec]]
name = "gain"
figure = "a_tb.gain"
min = 10
unit = "MHz"
about = "gain row"
[[spec]]
name = "leak"
figure = "a_tb.leak"
max = 0.5
unit = "nA"
samples = 20
statistic = "sigma"
corners = ["hot"]
about = "leak row"
"""

VALUES = """row,where,value,unit,netlist
gain,typ,12.5,MHz,schematic
gain,hot,8.25,MHz,schematic
leak,"hot, sigma of 20 samples",0.75,nA,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain row | at least 10 | 8.25 | MHz | hot | 8.25 | 12.5 | missed on the schematic |
| leak row | at most 0.5 | 0.75 | nA | hot | 0.75 | 0.75 | missed on the schematic |
"""

REPORT = {"checks": {"spec": {"status": "fail", "items": [
    {"name": "gain", "status": "fail", "text": "8.25 MHz (at least 10) at hot"},
    {"name": "leak", "status": "fail", "text": "0.75 nA (at most 0.5) at hot"}]}}}


def project(tmp_path, values=VALUES, table=TABLE, report=REPORT):
    (tmp_path / "c.toml").write_text(CONFIG)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if values is not None:
        (run / "spec" / "values.csv").write_text(values)
    (run / "spec" / "table.md").write_text(table)
    (run / "report.json").write_text(json.dumps(report))
    return [str(tmp_path / "c.toml"), str(run), str(tmp_path / "out.md")]


def row_cells(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"| {name} |"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_each_value_stands_under_its_own_corner(tmp_path):
    argv = project(tmp_path)
    crossings.main(["crossings.py"] + argv)
    text = (tmp_path / "out.md").read_text()
    # columns: row, figure, unit, limit, typ, hot, status
    assert row_cells(text, "gain")[3:6] == [">= 10", "12.5", "8.25"]
    leak = row_cells(text, "leak")
    assert leak[1] == "a_tb.leak, sigma of 20 samples"
    assert leak[3:6] == ["<= 0.5", "", "0.75"]
    assert leak[6] == "missed on the schematic"
    assert "- gain: 8.25 MHz (at least 10) at hot" in text
    assert "Verdict of signoff's spec check: FAIL" in text
    assert "Declared but not run, as no row uses them: idle_tb." in text
    assert "| hot | ff | 85 | 3.0 / 1.08 | res bcs |" in text


def test_a_run_that_gave_no_value_is_shown_as_such(tmp_path):
    argv = project(tmp_path, values=VALUES.replace("gain,typ,12.5,MHz,schematic\n", ""))
    crossings.main(["crossings.py"] + argv)
    assert row_cells((tmp_path / "out.md").read_text(), "gain")[4:6] == ["no value", "8.25"]


def test_missing_values_fail(tmp_path):
    argv = project(tmp_path, values=None)
    with pytest.raises(OSError):
        crossings.main(["crossings.py"] + argv)


@pytest.mark.parametrize("values", [
    VALUES.replace("12.5", "twelve"),               # a value that is no number
    VALUES.replace("gain,hot", "gain,cold"),        # a corner not configured
    "garbage without a header\n1,2\n",              # no header
])
def test_garbled_values_fail(tmp_path, values):
    argv = project(tmp_path, values=values)
    with pytest.raises(crossings.TableError):
        crossings.main(["crossings.py"] + argv)


def test_a_status_table_that_does_not_match_the_rows_fails(tmp_path):
    argv = project(tmp_path, table="\n".join(TABLE.splitlines()[:3]) + "\n")
    with pytest.raises(crossings.TableError):
        crossings.main(["crossings.py"] + argv)
