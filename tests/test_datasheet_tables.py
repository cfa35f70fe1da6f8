import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

ROW = {"name": "code_span", "figure": "column.span_codes", "min": 16, "unit": "codes", "about": "Span"}


def csv(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_each_value_lands_under_its_own_corner_in_either_order(tmp_path, order):
    lines = ["code_span,slow_cold,20.0,codes,schematic", "code_span,typ,19.0,codes,schematic",
             "code_span,fast_hot,18.0,codes,schematic"][::order]
    table = tables.row_table([ROW], tables.values(csv(tmp_path, lines)))
    assert table[-1] == "| Span | >= 16 | 20 | 19 | 18 | codes | extracted: every analog block |"


def test_a_sampled_rows_statistic_is_named_and_a_one_corner_row_leaves_the_others_empty(tmp_path):
    sigma = {"name": "sigma", "figure": "mismatch.code", "max": 1, "unit": "LSB", "about": "Sigma"}
    logic = {"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "failures",
             "about": "Logic", "corners": ["typ"]}
    found = tables.values(csv(tmp_path, ['sigma,"typ, sigma of 20 samples",0.51,LSB,schematic',
                                         'sigma,"slow_cold, sigma of 20 samples",0.41,LSB,schematic',
                                         'sigma,"fast_hot, sigma of 20 samples",0.31,LSB,schematic',
                                         "logic_bench,typ,0,failures,schematic"]))
    table = tables.row_table([sigma, logic], found)
    assert "| 0.41 (sigma of 20 samples) | 0.51 (sigma of 20 samples) | 0.31 (sigma of 20 samples) |" in table[-2]
    assert table[-1] == "| Logic | <= 0 |  | 0 |  | failures | RTL in Icarus, with the model |"


def test_a_missing_corner_or_garbled_value_fails(tmp_path):
    with pytest.raises(tables.DatasheetError):
        tables.row_table([ROW], tables.values(csv(tmp_path, ["code_span,typ,19.0,codes,schematic"])))
    with pytest.raises(tables.DatasheetError):
        tables.values(csv(tmp_path, ["code_span,typ,nineteen,codes,schematic"]))
    with pytest.raises(tables.DatasheetError):
        tables.values(tmp_path / "none.csv")


def test_the_generated_part_needs_one_pair_of_markers(tmp_path):
    page = tmp_path / "datasheet.md"
    page.write_text("# x\n" + tables.BEGIN + "\n")
    with pytest.raises(tables.DatasheetError):
        tables.main(["datasheet_tables.py", str(tmp_path), "a run", str(page)])


def test_a_figure_at_each_corner_lands_in_corner_order_and_a_missing_one_fails(tmp_path):
    for corner, value in (("slow_cold", 1.5), ("typ", 2.5), ("fast_hot", 3.5)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "post.log").write_text(f"noise_mv = {value}\nnoise_lsb = x\n")
    logs, found = tables.per_corner(tmp_path, "post.log")
    assert tables.cells(logs, found, "noise_mv") == "1.5 | 2.5 | 3.5"
    assert tables.cells(logs, found, "noise_mv", 1e3) == "1500 | 2500 | 3500"
    with pytest.raises(tables.DatasheetError):
        tables.cells(logs, found, "noise_lsb")


def test_a_configuration_of_its_own_corners_gets_its_own_columns(tmp_path):
    flip = {"name": "lshift_flip_fall", "figure": "lshift_tb.tflip_fall_ns", "max": 20, "unit": "ns",
            "about": "Fall"}
    found = tables.values(csv(tmp_path, ["lshift_flip_fall,ss_cold_hi,3.35,ns,extracted",
                                         "lshift_flip_fall,typ,2.8,ns,extracted",
                                         "lshift_flip_fall,sf_cold_hi,2.68,ns,extracted"]))
    table = tables.row_table([flip], found, ["typ", "sf_cold_hi", "ss_cold_hi"])
    assert table[0] == "| row | limit | typ | sf_cold_hi | ss_cold_hi | unit | from |"
    assert table[1] == "|---|---|---|---|---|---|---|"
    assert table[-1] == "| Fall | <= 20 | 2.8 | 2.68 | 3.35 | ns | extracted level shifter |"
    with pytest.raises(tables.DatasheetError):
        tables.row_table([flip], found, ["typ", "slow_cold"])
