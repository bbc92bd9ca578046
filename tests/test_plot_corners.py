import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plot_corners", ROOT / "doc" / "plot_corners.py")
plot_corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_corners)


def test_each_corner_gets_its_own_figure():
    worst, netlists = plot_corners.read_access(CASES / "values_corners.csv")
    assert worst == {"tt": 5.87, "ss_cold": 6.73, "ff_hot": 5.61, "sf_cold": 6.41, "fs_cold": 6.02}
    assert list(worst)[:2] == ["tt", "ss_cold"]
    assert netlists == ["schematic"]


def test_the_worst_of_a_corner_wins_in_either_order(tmp_path):
    worst, _ = plot_corners.read_access(CASES / "values_sweep.csv")
    assert worst == {"ss_cold": 7.10}
    lines = (CASES / "values_sweep.csv").read_text().splitlines()
    reversed_case = tmp_path / "reversed.csv"
    reversed_case.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert plot_corners.read_access(reversed_case)[0] == {"ss_cold": 7.10}


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(plot_corners.ValuesError):
        plot_corners.read_access(CASES / "values_corners_garbled.csv")
    with pytest.raises(OSError):
        plot_corners.read_access(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(plot_corners.ValuesError):
        plot_corners.read_access(empty)
    other = tmp_path / "other.csv"
    other.write_text("row,where,value,unit,netlist\npower,tt,0.23,mW,schematic\n")
    with pytest.raises(plot_corners.ValuesError):
        plot_corners.read_access(other)
    wrong_unit = tmp_path / "unit.csv"
    wrong_unit.write_text("row,where,value,unit,netlist\nread_access,tt,5870,ps,schematic\n")
    with pytest.raises(plot_corners.ValuesError):
        plot_corners.read_access(wrong_unit)
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nread_access,tt,5.87\n")
    with pytest.raises(plot_corners.ValuesError):
        plot_corners.read_access(short)


def test_main_fails_without_a_figure(tmp_path, capsys):
    target = tmp_path / "plot.png"
    assert plot_corners.main(["plot_corners.py", str(CASES / "values_corners_garbled.csv"), str(target)]) == 1
    assert not target.exists()
    assert capsys.readouterr().out == ""
    assert plot_corners.main(["plot_corners.py", str(CASES / "values_corners.csv"), str(target)]) == 0
    assert target.stat().st_size > 0
