"""The device count of doc/devices.py on small self-made decks."""
import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("devices", ROOT / "doc" / "devices.py")
devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices)

CELLS = """* two cells
.subckt inner a b VSS
X0 a b VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 a
+ b VDDA VDDA sg13_hv_pmos w=1u l=0.4u
X2 a b cap_cmim l=1.8u w=1.8u
Cw0 a VSS 1e-16
.ends
.subckt outer a b VSS
xi1 a b VSS inner
xi2 b a VSS inner
R1 a b 1k
.ends
"""


def run_folder(tmp_path, deck, cells=CELLS):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(cells)
    return tmp_path


def test_instances_flatten_through_the_subcircuits(tmp_path):
    deck = ("title\n.include cells.spice\nvdd VDDA 0 3.3\nxo1 n1 n2 0 outer\nxi n1 n2 0 inner\nc1 n1 0 1p\n"
            ".control\nlet x = 1\n.endc\n.end\n")
    got = devices.devices(run_folder(tmp_path, deck))
    # three inner cells: two in the outer one and one alone
    assert got["MOS"] == 6 and got["MIM"] == 3
    assert got["C"] == 3 + 1 and got["R"] == 1


def test_a_subcircuit_in_the_deck_itself_counts(tmp_path):
    deck = "title\n.subckt top a\nxi a a 0 inner\n.ends\nxt n top\n.end\n"
    assert devices.devices(run_folder(tmp_path, deck))["MOS"] == 2


def test_an_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(devices.CountError):
        devices.devices(run_folder(tmp_path, "title\nxq n1 n2 nosuch\n.end\n"))


def test_a_deck_without_devices_fails(tmp_path):
    with pytest.raises(devices.CountError):
        devices.devices(run_folder(tmp_path, "title\nvdd a 0 1\n.end\n"))


def test_a_missing_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.end\n")
    with pytest.raises(devices.CountError):
        devices.devices(tmp_path)
