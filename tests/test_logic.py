from pathlib import Path

import pytest

import logic
from logic import LogicError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# self-checking bench

def test_clean_bench_reads_its_counts():
    counts = logic.parse_bench(case("logic_bench_pass.txt"))
    assert counts["failures"] == 0
    assert counts["reads_checked"] == 1868
    assert counts["order_checks"] == 14061


def test_failures_match_their_listed_lines():
    assert logic.parse_bench(case("logic_bench_fail.txt"))["failures"] == 3


def test_failure_count_that_disagrees_with_its_lines_fails():
    with pytest.raises(LogicError, match="FAIL lines"):
        logic.parse_bench(case("logic_bench_miscounted.txt"))


def test_watchdog_without_summary_fails():
    with pytest.raises(LogicError, match="unparsed line"):
        logic.parse_bench(case("logic_bench_watchdog.txt"))


def test_summary_cut_short_fails():
    text = "\n".join(line for line in case("logic_bench_pass.txt").splitlines() if not line.startswith("failures"))
    with pytest.raises(LogicError, match="no summary line for failures"):
        logic.parse_bench(text)


def test_garbled_count_fails():
    with pytest.raises(LogicError, match="unparsed line"):
        logic.parse_bench(case("logic_bench_garbled.txt"))


def test_empty_output_fails():
    with pytest.raises(LogicError, match="no summary line"):
        logic.parse_bench("")


def test_count_printed_twice_fails():
    with pytest.raises(LogicError, match="printed twice"):
        logic.parse_bench(case("logic_bench_pass.txt") + "failures = 0\n")


# reset test

def test_clean_reset_test():
    assert logic.parse_reset(case("logic_reset_pass.txt")) == {"samples": 17, "reset_unknowns": 0}


def test_unknown_bits_add_up():
    assert logic.parse_reset(case("logic_reset_unknown.txt"))["reset_unknowns"] == 21


def test_unknown_total_that_disagrees_with_its_lines_fails():
    text = case("logic_reset_unknown.txt").replace("reset_unknowns = 21", "reset_unknowns = 42")
    with pytest.raises(LogicError, match="42, but 21"):
        logic.parse_reset(text)


def test_truncated_reset_test_fails():
    with pytest.raises(LogicError, match="no summary line for reset_unknowns"):
        logic.parse_reset(case("logic_reset_truncated.txt"))


def test_reset_test_with_missing_samples_fails():
    text = case("logic_reset_pass.txt").replace("samples = 17", "samples = 16")
    with pytest.raises(LogicError, match="16 reset samples"):
        logic.parse_reset(text)


# logic delays of the corners

def test_logic_delays_are_distinct_and_sorted():
    limits = """
[[corner]]
name = "slow"
params = {vbb = 2.187, logic_ns = 1.4}

[[corner]]
name = "typical"
params = {logic_ns = 0.6}

[[corner]]
name = "slow_skew"
params = {logic_ns = 1.4}

[[corner]]
name = "fast"
params = {logic_ns = 0.4}
"""
    assert logic.logic_delays(limits) == [0.4, 0.6, 1.4]


def test_limits_without_logic_delay_fail():
    with pytest.raises(LogicError, match="no corner gives logic_ns"):
        logic.logic_delays('[[corner]]\nname = "tt"\nparams = {vbb = 2.43}\n')
