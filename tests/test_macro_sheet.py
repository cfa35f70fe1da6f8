import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("macro_sheet", ROOT / "doc" / "macro_sheet.py")
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)

CASE = ROOT / "tests" / "cases" / "macro_abstract.lef"


@pytest.fixture
def two_rows(monkeypatch):
    monkeypatch.setattr(sheet, "ROWS", 2)


def test_size_pins_and_edges_of_a_small_abstract():
    lef = sheet.parse_lef(CASE.read_text())
    assert lef["name"] == "column_macro" and lef["size"] == (50.0, 120.0)
    assert sheet.edges(lef["pins"]["rst0"], lef["size"]) == "left and right"
    assert sheet.edges(lef["pins"]["selb1"], lef["size"]) == "left"
    assert sheet.edges(lef["pins"]["tsamp"], lef["size"]) == "bottom"
    assert sheet.edges(lef["pins"]["sns0"], lef["size"]) == "inside"
    assert sheet.edges(lef["pins"]["VSS"], lef["size"]) == "left and right and bottom and top"


def test_a_row_line_is_one_row_only_where_every_row_agrees(two_rows):
    rows = sheet.pin_rows(sheet.parse_lef(CASE.read_text()))
    assert ("rst0 .. rst1", "left and right", "Metal2", "VDDA") in rows
    # selb1 stops short of the right edge: its rows stay apart
    assert ("selb0", "left and right", "Metal2", "VDDA") in rows
    assert ("selb1", "left", "Metal2", "VDDA") in rows
    assert ("tsamp", "bottom", "Metal2", "VDDL") in rows
    # a sense plate's pin is its plate on TopMetal2, on the finger's side, whatever edge it touches
    assert ("sns0", "face", "TopMetal2", "analog (the finger's plate)") in rows
    assert ("VSS", "left and right and bottom and top", "Metal2 Metal4", "ground") in rows


def test_a_pin_with_no_level_fails(two_rows):
    text = CASE.read_text().replace("tsamp", "mystery")
    with pytest.raises(sheet.SheetError, match="mystery"):
        sheet.pin_rows(sheet.parse_lef(text))


@pytest.mark.parametrize("broken", ["SIZE 50.000 BY 120.000 ;", "RECT 3.000 0.000 3.400 2.000 ;",
                                    "END column_macro"])
def test_a_missing_or_garbled_line_fails(broken):
    text = CASE.read_text()
    garbled = {"SIZE 50.000 BY 120.000 ;": "", "RECT 3.000 0.000 3.400 2.000 ;": "RECT 3.000 0.0x0 3.400 ;",
               "END column_macro": ""}[broken]
    with pytest.raises(sheet.SheetError):
        sheet.parse_lef(text.replace(broken, garbled))


def test_area_by_part_adds_up_and_counts_the_readouts_wiring():
    counts = {"pixel_site": 32, "colbias": 1, "adc_core": 1, "lshift": 10}
    sizes = {"pixel_site": (50.0, 50.0), "colbias": (49.2, 28.6), "adc_core": (50.0, 100.0),
             "lshift": (23.3, 7.71)}
    rows = sheet.area_rows(counts, sizes, (50.0, 200.0), (50.0, 1800.0))
    by = {row[0]: row for row in rows}
    assert by["pixel_site"][3] == pytest.approx(80000.0)
    assert by["lshift"][3] == pytest.approx(10 * 23.3 * 7.71)
    rest = 50 * 200 - 49.2 * 28.6 - 5000 - 10 * 23.3 * 7.71
    assert by["readout's wiring and space"][3] == pytest.approx(rest)
    assert by["column_macro"][3] == pytest.approx(90000.0)
    assert by["pixel_site"][4] == pytest.approx(100 * 80000 / 90000)


def test_a_part_missing_from_the_drawing_fails():
    counts = {"pixel_site": 32, "colbias": 1, "adc_core": 0, "lshift": 10}
    sizes = {name: (1.0, 1.0) for name in counts}
    with pytest.raises(sheet.SheetError, match="adc_core"):
        sheet.area_rows(counts, sizes, (50.0, 200.0), (50.0, 1800.0))
