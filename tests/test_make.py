import shutil
import subprocess

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "make_post_import.patch"


def test_make_fails_when_the_column_post_script_fails(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=copy, check=True)
    made = subprocess.run(["make", "column"], cwd=copy, capture_output=True, text=True, timeout=1800)
    said = made.stdout + made.stderr
    assert made.returncode != 0, said[-2000:]
    assert "scipy.optimise" in said, said[-2000:]
    assert "code0=" not in said
