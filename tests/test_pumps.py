import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pumps"
spec = importlib.util.spec_from_file_location("pumps", ROOT / "doc" / "pumps.py")
pumps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pumps)

OHMS = [100.0, 1000.0, 3000.0, 10000.0]


def test_result_lines_are_read_with_their_parameters():
    found = pumps.results(CASES / "write_vbb.log")
    assert len(found) == 4
    bench, corner, params, figures = found[2]
    assert (bench, corner, params) == ("write", "fs_cold", {"rvbb": 3000.0})
    assert figures["zero_mv"] == 161.5 and figures["well_up"] is None


def test_highest_impedance_stops_at_the_first_failure_in_either_order():
    # 3 kohm misses 150 mV; 10 kohm passing again does not count
    for name in ("write_vbb.log", "write_vbb_reversed.log"):
        runs, highest = pumps.sweep(CASES / name, "write", "fs_cold", "rvbb", OHMS, pumps.zero_passes)
        assert highest == 1000.0
        assert runs[3000.0]["zero_mv"] == 161.5
    _, highest = pumps.sweep(CASES / "write_nvpp.log", "write", "fs_cold", "rnvpp", OHMS, pumps.zero_passes)
    assert highest == 10000.0


def test_a_read_fails_on_bit_errors_or_a_slow_access():
    _, highest = pumps.sweep(CASES / "read_vbb.log", "read", "ss_cold", "rvbb", OHMS, pumps.read_passes)
    assert highest == 3000.0
    _, highest = pumps.sweep(CASES / "read_nvpp.log", "read", "ss_cold", "rnvpp", OHMS, pumps.read_passes)
    assert highest == 1000.0
    assert not pumps.read_passes({"reads": 2, "bit_errors": 1, "access_ns": 6.0})
    assert not pumps.read_passes({"reads": 2, "bit_errors": 0, "access_ns": 8.01})
    assert pumps.read_passes({"reads": 2, "bit_errors": 0, "access_ns": 7.99})


def test_charges_come_from_the_power_run():
    charge = pumps.charges(CASES / "power.log")
    assert charge["vbb_write_pc"] == 1.281 and charge["nvpp_write_pc"] == 0.2509


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(pumps.RunError):
        pumps.results(CASES / "read_garbled.log")
    with pytest.raises(pumps.RunError):
        pumps.sweep(CASES / "read_short.log", "read", "ss_cold", "rnvpp", OHMS, pumps.read_passes)
    with pytest.raises(pumps.RunError):
        pumps.charges(CASES / "read_vbb.log")
    with pytest.raises(pumps.RunError):
        pumps.charges(CASES / "power_garbled.log")
    with pytest.raises(pumps.RunError):
        pumps.zero_passes({"zero_mv": None})
    with pytest.raises(pumps.RunError):
        pumps.read_passes({"reads": 2, "access_ns": 6.0})
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(pumps.RunError):
        pumps.results(empty)
    with pytest.raises(OSError):
        pumps.results(tmp_path / "none.log")


def arguments(output, **change):
    logs = {"power": "power.log", "write-vbb": "write_vbb.log", "write-nvpp": "write_nvpp.log",
            "read-vbb": "read_vbb.log", "read-nvpp": "read_nvpp.log", **change}
    argv = ["--ohms", "100,1000,3000,10000", "--output", str(output)]
    for name, log in logs.items():
        argv += [f"--{name}", str(CASES / log)]
    return argv


def test_document_names_the_highest_values(tmp_path):
    output = tmp_path / "pumps.rst"
    assert pumps.main(arguments(output)) == 0
    text = output.read_text()
    assert "1281 fC" in text and "250.9 fC" in text and "0.3 fC" in text
    row = next(line for line in text.splitlines() if line.startswith("VBB ") and "kohm" in line)
    assert row.split("  ")[0] == "VBB" and "1 kohm" in row and "3 kohm" in row
    failed = tmp_path / "failed.rst"
    assert pumps.main(arguments(failed, **{"read-nvpp": "read_short.log"})) == 1
    assert not failed.exists()


def test_a_sweep_may_come_from_several_runs():
    runs, highest = pumps.sweep([CASES / "read_short.log", CASES / "read_nvpp_3k.log"], "read", "ss_cold",
                                "rnvpp", OHMS, pumps.read_passes)
    assert highest == 10000.0 and runs[3000.0]["access_ns"] == 6.8
