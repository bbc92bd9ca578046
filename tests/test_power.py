from pathlib import Path

import pytest

import power
from power import PowerError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_rail_figures_and_charges_from_the_ngspice_log():
    figures = power.core_figures(case("power_ngspice.log"))
    assert figures["vdd_uw"] == pytest.approx(145.353, abs=1e-3)
    assert figures["vbb_uw"] == pytest.approx(76.1717, abs=1e-3)
    assert figures["nvpp_uw"] == pytest.approx(13.7159, abs=1e-3)
    assert figures["vbb_write_pc"] == pytest.approx(1.27150, abs=1e-4)
    assert figures["nvpp_write_pc"] == pytest.approx(0.250766, abs=1e-5)
    assert figures["vbb_read_pc"] < 1e-3 and figures["nvpp_read_pc"] < 1e-4


@pytest.mark.parametrize("name", ["power_ngspice_garbled.log", "power_ngspice_missing.log",
                                  "power_ngspice_failed.log", "power_ngspice_twice.log"])
def test_a_bad_ngspice_log_fails(name):
    with pytest.raises(PowerError):
        power.core_figures(case(name))


def test_groups_from_report_power():
    groups = power.power_groups(case("power_report.log"))
    assert groups["Clock"] == pytest.approx(504.5019e-6, rel=1e-6)
    assert groups["Sequential"] == pytest.approx(533.3358e-6, rel=1e-6)
    assert groups["Combinational"] == pytest.approx(158.4168e-6, rel=1e-6)
    assert groups["Total"] == pytest.approx(1196.254e-6, rel=1e-6)


@pytest.mark.parametrize("name", ["power_report_garbled.log", "power_report_truncated.log"])
def test_a_bad_power_table_fails(name):
    with pytest.raises(PowerError):
        power.power_groups(case(name))


def test_a_row_that_does_not_add_up_fails():
    doubled = case("power_report.log").replace("1.584168e-04  13.2%", "3.168336e-04  13.2%")
    with pytest.raises(PowerError):
        power.power_groups(doubled)


def test_every_pin_must_come_from_the_vcd():
    assert power.annotation(case("power_report.log")) == 840
    with pytest.raises(PowerError):
        power.annotation(case("power_report_unannotated.log"))
    partial = case("power_report.log").replace("unannotated     0", "unannotated    12")
    with pytest.raises(PowerError):
        power.annotation(partial)
    with pytest.raises(PowerError):
        power.annotation(case("power_report.log").replace("vcd           840", "vcd           828"))
    with pytest.raises(PowerError):
        power.annotation(case("power_report_truncated.log").replace("Annotated 840 pin activities.", ""))


def test_vcd_window_in_ns_whatever_the_timescale():
    assert power.vcd_window(case("power_window_vcd.txt")) == pytest.approx((92.5, 412.5))
    assert power.vcd_window(case("power_window_ns_vcd.txt")) == pytest.approx((92.0, 413.0))
    assert power.vcd_window(case("power_window_short_vcd.txt")) == pytest.approx((92.5, 400.0))


@pytest.mark.parametrize("name", ["power_window_garbled_vcd.txt", "power_window_no_dumpvars_vcd.txt"])
def test_a_bad_vcd_fails(name):
    with pytest.raises(PowerError):
        power.vcd_window(case(name))


def test_gate_level_accesses_match_the_macro_run():
    gates = power.accesses(case("power_accesses_gates.txt"))
    macro = power.accesses(case("power_accesses_macro.txt"))
    assert len(gates) == 17 and len(macro) == 18
    power.check_accesses(gates, macro, 412.5)


def test_accesses_that_differ_fail():
    gates = power.accesses(case("power_accesses_gates.txt"))
    macro = power.accesses(case("power_accesses_macro.txt"))
    late = [(kind, start + 0.2 if k == 5 else start, word, data) for k, (kind, start, word, data) in enumerate(gates)]
    other_word = [(kind, start, word + 1 if k == 3 else word, data) for k, (kind, start, word, data) in enumerate(gates)]
    for wrong in (late, other_word, gates[:-1]):
        with pytest.raises(PowerError):
            power.check_accesses(wrong, macro, 412.5)
    with pytest.raises(PowerError):
        power.check_accesses(gates, macro[1:], 412.5)
    with pytest.raises(PowerError):
        power.accesses("W 72.5 3 3c5a\nQ 92.5 3\n")


def test_charge_measures_average_eight_writes_and_eight_reads():
    lines = power.charge_measures(power.PATTERN.read_text(), power.WINDOW_NS)
    writes = next(line for line in lines if line.startswith("let vbb_write_pc"))
    reads = next(line for line in lines if line.startswith("let nvpp_read_pc"))
    assert writes == "let vbb_write_pc = -1e12*(vbb_q1 + vbb_q3 + vbb_q5 + vbb_q7 + vbb_q9 + vbb_q11 + vbb_q13 + vbb_q15)/8"
    assert reads == "let nvpp_read_pc = 1e12*(nvpp_q0 + nvpp_q2 + nvpp_q4 + nvpp_q6 + nvpp_q8 + nvpp_q10 + nvpp_q12 + nvpp_q14)/8"
    with pytest.raises(PowerError):
        power.charge_measures("W 3 3c5a\nW 8 78b4\n", power.WINDOW_NS)


def test_the_pattern_fills_the_window_and_the_deck_covers_it():
    count = sum(1 for line in power.PATTERN.read_text().splitlines() if line[:1] in ("W", "R", "X"))
    assert power.FIRST_ACCESS_NS + power.ACCESS_NS * count > power.WINDOW_NS[1]
    assert power.FIRST_ACCESS_NS + power.ACCESS_NS <= power.WINDOW_NS[0]
    assert power.WINDOW_NS[1] <= power.STOP_NS < power.WINDOW_NS[1] + 5
    deck = power.deck(Path("/h.spice"), Path("/n.spice"), Path("/run"), {"SIGNOFF_RNVPP": "3000"})
    assert deck.splitlines()[0].startswith("Dahwell power")
    assert ".param rnvpp=3000" in deck and ".param rvbb" not in deck
    assert deck.index(".param rnvpp=3000") > deck.index("rails.inc")


def test_controller_outputs_must_be_known_in_the_window():
    power.check_trace(case("power_trace.txt"), 92.5)
    early = case("power_trace.txt").replace("5.050 1 0000000000000000", "5.050 1 000000000000000x", 1)
    power.check_trace(early, 92.5)
    with pytest.raises(PowerError):
        power.check_trace(case("power_trace_unknown.txt"), 92.5)
    with pytest.raises(PowerError):
        power.check_trace(case("power_trace.txt"), 200.0)
    with pytest.raises(PowerError):
        power.check_trace("95.050 0 0000\n97.5.0 1 0000\n", 92.5)
