import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import cpu_table  # noqa: E402

T0 = 1_700_000_000


def make_run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / command, (T0 + start, T0 + start))
    os.utime(folder / "run.log", (T0 + end, T0 + end))


@pytest.mark.parametrize("first, second", [((0, 60), (100, 280)), ((100, 280), (0, 60))])
def test_known_runs_in_both_orders(tmp_path, first, second):
    make_run(tmp_path / "spec" / "read" / "tt", *first)
    make_run(tmp_path / "spec" / "read" / "ss_cold", *second)
    make_run(tmp_path / "spec" / "write" / "tt", 0, 30)
    rows = cpu_table.summary(tmp_path)
    assert rows[("spec", "read")] == (2, 120.0, 180.0, 240.0)
    assert rows[("spec", "write")] == (1, 30.0, 30.0, 30.0)


def test_fault_reruns_are_their_own_rows(tmp_path):
    make_run(tmp_path / "spec" / "write" / "tt", 0, 30)
    make_run(tmp_path / "faults" / "pwell_vss" / "run" / "spec" / "write" / "tt", 0, 90)
    rows = cpu_table.summary(tmp_path)
    assert rows[("fault pwell_vss", "write")] == (1, 90.0, 90.0, 90.0)
    text = cpu_table.table(tmp_path)
    assert text.index("fault pwell_vss") < text.index("| spec | `write`")
    assert "Sum over 2 runs: 2 minutes" in text


def test_command_bench_start(tmp_path):
    make_run(tmp_path / "spec" / "retention" / "tt_temp_85_sample_1", 10, 190, command="command.log.cmd")
    assert cpu_table.summary(tmp_path)[("spec", "retention")][3] == 180.0


def test_run_without_command_line_fails(tmp_path):
    make_run(tmp_path / "spec" / "read" / "tt", 0, 60)
    (tmp_path / "spec" / "read" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(cpu_table.TableError, match="no command line"):
        cpu_table.summary(tmp_path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no spec folder"):
        cpu_table.summary(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(cpu_table.TableError, match="no run folders"):
        cpu_table.summary(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path / "spec" / "read" / "tt", 60, 0)
    with pytest.raises(cpu_table.TableError, match="older"):
        cpu_table.summary(tmp_path)


def test_run_that_wrote_nothing_fails(tmp_path):
    make_run(tmp_path / "spec" / "read" / "tt", 0, 60)
    (tmp_path / "spec" / "read" / "tt" / "run.log").unlink()
    with pytest.raises(cpu_table.TableError, match="wrote nothing"):
        cpu_table.summary(tmp_path)
