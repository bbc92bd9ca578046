from pathlib import Path

import pytest

import crossings
from crossings import CrossingError, parse_output, parse_value, pick

CASES = str(Path(__file__).resolve().parent / "cases") + "/"


def test_single_value():
    assert parse_value("-2.2036") == (-2.2036, -2.2036)
    assert parse_value("4.6578e-08") == (4.6578e-08, 4.6578e-08)


def test_range_over_samples_keeps_its_ends_in_order():
    assert parse_value("-308.72..-302.38(sigma 2.02)") == (-308.72, -302.38)


def test_garbled_value_fails():
    with pytest.raises(CrossingError):
        parse_value("fast")


def test_figures_and_rows():
    figures, rows = parse_output(open(CASES + "crossings_sim.txt").read(), ["write", "blk_wwl"])
    assert figures[("write", "ss_hot_lv", "")]["zero_mv"] == (-308.72, -302.38)
    assert figures[("blk_wwl", "ss_hot_lv", "")]["wwl_rise_ns"] == (3.0664, 3.0664)
    assert rows == [open(CASES + "crossings_sim.txt").read().splitlines()[2]]


def test_condition_of_a_sweep():
    figures, _ = parse_output("powerup tt order=2.0: vdd_ua=0.0168, nvpp_ua=6.8e-05\n", ["powerup"])
    assert figures[("powerup", "tt", "order=2.0")]["vdd_ua"] == (0.0168, 0.0168)


def test_garbled_output_fails():
    with pytest.raises(CrossingError):
        parse_output(open(CASES + "crossings_garbled.txt").read(), ["blk_wwl"])


def test_missing_bench_or_figure_fails():
    figures, _ = parse_output(open(CASES + "crossings_sim.txt").read(), ["write", "blk_wwl"])
    with pytest.raises(CrossingError):
        pick(figures, ("blk_read", "ss_hot_lv", ""), ["access_ns"])
    with pytest.raises(CrossingError):
        pick(figures, ("blk_wwl", "ss_hot_lv", ""), ["wwl_total_uw"])


def test_crossing_rails_follow_the_supply():
    text = crossings.corner_toml()
    assert 'name = "ff_hot_lv"' in text and "vbb = 2.187" in text
    assert 'name = "ff_cold_hv"' in text and "vbb = 2.673" in text


def test_shortened_line_keeps_the_figures_it_printed():
    line = "blk_wwl ss_cold mismatch: wwl_rise_ns=2.37..2.39(sigma 0.01), wd_ones_uw=68.876..68.936(sigma 0.0422) and 8 more\n"
    figures, _ = parse_output(line, ["blk_wwl"])
    assert figures[("blk_wwl", "ss_cold", "")]["wd_ones_uw"] == (68.876, 68.936)
    with pytest.raises(CrossingError):
        pick(figures, ("blk_wwl", "ss_cold", ""), ["shifter_alt_uw"])


def test_failed_run_is_reported_not_dropped():
    line = "read ff_cold_hv mismatch: 1 of 2 runs failed: ngspice: exit code -9; see run.log\n"
    figures, _ = parse_output(line, ["read"])
    assert pick(figures, ("read", "ff_cold_hv", ""), ["access_ns", "bit_errors"]) == ["failed", "failed"]


def powerup_lines(vdd_ua):
    return "\n".join(f"powerup {corner} order={float(order)}: wwl_low_mv=0, well_offset_mv=0, "
                     f"rdata_ones=16, vdd_ua={vdd_ua}, vbb_ua=0.0004, nvpp_ua=6.8e-05"
                     for corner in crossings.POWERUP_CORNERS for order in crossings.POWERUP_ORDERS)


def test_powerup_section_replaces_only_its_own_part():
    above = "Crossings\n=========\n\nblock tables\n"
    old = above + "\n".join(crossings.powerup_section(powerup_lines(0.0168), alone=False))
    new = crossings.replace_powerup(old, crossings.powerup_section(powerup_lines(0.0221), alone=True))
    assert new.startswith(above + "Power-up order\n")
    assert "0.0221" in new and "0.0168" not in new
    assert "later run" in new and "later run" not in old
    assert new.count("Power-up order\n") == 1


def test_report_without_powerup_section_fails():
    with pytest.raises(CrossingError):
        crossings.replace_powerup("Crossings\n=========\n\nblock tables\n",
                                  crossings.powerup_section(powerup_lines(0.0221), alone=True))


def test_powerup_section_with_an_order_missing_fails():
    text = "\n".join(line for line in powerup_lines(0.0168).splitlines() if "ff_hot order=3.0" not in line)
    with pytest.raises(CrossingError):
        crossings.powerup_section(text, alone=True)
