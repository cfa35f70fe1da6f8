import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("runs_cpu", ROOT / "doc" / "runs_cpu.py")
runs_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runs_cpu)

CORNERS = {"typ", "slow", "slow_cold"}


def log(root, path, seconds):
    file = root / path / "run.log"
    file.parent.mkdir(parents=True)
    text = "ngspice run\n" if seconds is None else f"x = 1\nTotal analysis time (seconds) = {seconds}\nngspice-45 done\n"
    file.write_text(text)


def command_log(root, path, text):
    file = root / path / "command.log"
    file.parent.mkdir(parents=True)
    file.write_text(text)


def test_a_command_bench_counts_its_cpu_line(tmp_path):
    log(tmp_path, "column/spec/hold/typ", 10)
    command_log(tmp_path, "column/spec/model/typ", "code_decreases = 0\ncpu_s = 250.5\nagree_codes = 1\n")
    command_log(tmp_path, "column/faults/slip/run/spec/model/slow_cold", "cpu_s = 240\n")
    runs = runs_cpu.collect(tmp_path, CORNERS)
    assert runs[("column", "main", "model", "typ")] == [250.5]
    assert runs[("column", "fault slip", "model", "slow_cold")] == [240.0]
    assert runs_cpu.table(runs, "a run")[1] == pytest.approx(500.5)


@pytest.mark.parametrize("text", ["code_decreases = 0\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = fast\n"])
def test_a_command_log_without_one_cpu_line_fails(tmp_path, text):
    command_log(tmp_path, "column/spec/model/typ", text)
    with pytest.raises(runs_cpu.TableError):
        runs_cpu.collect(tmp_path, CORNERS)


def test_a_run_folder_with_no_log_fails(tmp_path):
    log(tmp_path, "column/spec/hold/typ", 10)
    (tmp_path / "column/spec/hold/slow_cold").mkdir(parents=True)
    with pytest.raises(runs_cpu.TableError):
        runs_cpu.collect(tmp_path, CORNERS)


def test_sums_per_bench_and_corner_with_faults_apart(tmp_path):
    log(tmp_path, "column/spec/hold/typ", 10.5)
    log(tmp_path, "column/spec/hold/slow_cold", 30)
    log(tmp_path, "column/spec/mismatch/typ_seed1", 50)
    log(tmp_path, "column/spec/mismatch/typ_seed2", 52)
    log(tmp_path, "column/faults/slip/run/spec/hold/typ", 7)
    runs = runs_cpu.collect(tmp_path, CORNERS)
    assert runs[("column", "main", "hold", "typ")] == [10.5]
    assert runs[("column", "main", "hold", "slow_cold")] == [30.0]
    assert sorted(runs[("column", "main", "mismatch", "typ")]) == [50.0, 52.0]
    assert runs[("column", "fault slip", "hold", "typ")] == [7.0]
    text, total = runs_cpu.table(runs, "a run")
    assert total == pytest.approx(149.5)
    assert "| column | main | mismatch | typ | 2 | 102 |" in text


@pytest.mark.parametrize("first", ["slow", "slow_cold"])
def test_the_longest_corner_name_wins_in_either_order(first):
    assert runs_cpu.corner_of("slow_cold", [first, "slow_cold" if first == "slow" else "slow"]) == "slow_cold"
    assert runs_cpu.corner_of("slow_seed4", ["slow", "slow_cold"]) == "slow"


def test_a_log_without_its_seconds_fails(tmp_path):
    log(tmp_path, "column/spec/hold/typ", None)
    with pytest.raises(runs_cpu.TableError):
        runs_cpu.collect(tmp_path, CORNERS)


def test_a_folder_of_no_corner_fails(tmp_path):
    log(tmp_path, "column/spec/hold/fast_hot", 3)
    with pytest.raises(runs_cpu.TableError):
        runs_cpu.collect(tmp_path, CORNERS)


def test_no_runs_fail(tmp_path):
    with pytest.raises(runs_cpu.TableError):
        runs_cpu.collect(tmp_path, CORNERS)
