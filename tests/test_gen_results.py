import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("gen_results", ROOT / "doc" / "gen_results.py")
gen_results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_results)

ROWS = {"read_access": ("max", 8, "ns"), "retention": ("min", 100, "us"), "written_zero": ("max", 150, "mV")}


def test_worst_per_corner():
    table = gen_results.worst_by_corner(gen_results.read_values(CASES / "values_results.csv"), ROWS)
    assert table[("retention", "tt")][0] == 450
    assert table[("retention", "ss_cold")][0] == 3100
    assert table[("written_zero", "tt")][0] == -200
    assert table[("read_access", "ss_cold")][0] == 6.7
    assert ("unrelated", "tt") not in table


@pytest.mark.parametrize("order", [1, -1])
def test_worst_either_order(order):
    values = [("retention", "tt", 900.0, "us", "x"), ("retention", "tt", 450.0, "us", "x"),
              ("read_access", "tt", 5.0, "ns", "x"), ("read_access", "tt", 7.5, "ns", "x")][::order]
    table = gen_results.worst_by_corner(values, ROWS)
    assert table[("retention", "tt")][0] == 450
    assert table[("read_access", "tt")][0] == 7.5


def test_render_names_rows_and_corners():
    table = gen_results.worst_by_corner(gen_results.read_values(CASES / "values_results.csv"), ROWS)
    text = gen_results.render(table, ROWS, "run X")
    assert "at least 100 us" in text and "450" in text and "3,100" in text and "ss_cold" in text


def test_garbled_value_fails():
    with pytest.raises(gen_results.ResultsError):
        gen_results.read_values(CASES / "values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(gen_results.ResultsError):
        gen_results.read_values(tmp_path / "values.csv")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(gen_results.ResultsError):
        gen_results.read_values(path)


def test_main_fails_on_missing_input(tmp_path):
    assert gen_results.main(["gen_results.py", str(tmp_path / "none.csv"), "run X"]) == 1
