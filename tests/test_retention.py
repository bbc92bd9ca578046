from pathlib import Path

import pytest

import retention
from retention import Hold, MeasureError, Reading

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TRIP = 0.5372


def written(wbl):
    # the well's return pulls the written level down, and a little more for a '1'
    return 0.93 * wbl - 0.33


def fake_word(trip, polarity=1):
    calls = []

    def read_word(levels):
        calls.append(list(levels))
        return [Reading(wbl, written(wbl), int(written(wbl) > trip) ^ (1 - polarity)) for wbl in levels]

    return read_word, calls


def ramp(start, stop, low, high, end=10.0, step=0.1):
    times = [k * step for k in range(int(round(end / step)) + 1)]
    values = [low + (high - low) * min(max((t - start) / (stop - start), 0.0), 1.0) for t in times]
    return times, values


# trip search

def test_search_brackets_known_trip():
    read_word, calls = fake_word(TRIP)
    (low, high), readings = retention.search_trip(read_word, VDD)
    assert len(calls) == 2 and len(readings) == 32
    assert low <= TRIP <= high
    assert high - low < 0.01


def test_fine_round_lies_inside_coarse_bracket():
    read_word, calls = fake_word(TRIP)
    retention.search_trip(read_word, VDD)
    coarse, fine = calls
    step = coarse[1] - coarse[0]
    assert coarse[0] <= min(fine) and max(fine) - min(fine) == pytest.approx(step)
    assert written(min(fine)) <= TRIP <= written(max(fine))


def test_search_follows_trip_near_either_end():
    for trip in (-0.25, 1.2):
        (low, high), _ = retention.search_trip(fake_word(trip)[0], VDD)
        assert low <= trip <= high and high - low < 0.01


def test_disagreeing_columns_widen_band():
    readings = [Reading(0.8, 0.50, 0), Reading(0.9, 0.55, 1), Reading(1.0, 0.60, 0), Reading(1.1, 0.65, 1)]
    assert retention.trip_limits(readings) == (0.55, 0.60)


def test_undecided_read_counts_both_ways():
    readings = [Reading(0.8, 0.50, 0), Reading(0.9, 0.55, None), Reading(1.0, 0.60, 1)]
    assert retention.trip_limits(readings) == (0.55, 0.55)


def test_inverted_reads_fail():
    with pytest.raises(MeasureError):
        retention.search_trip(fake_word(TRIP, polarity=0)[0], VDD)


def test_trip_outside_written_levels_fails():
    with pytest.raises(MeasureError):
        retention.search_trip(fake_word(5.0)[0], VDD)
    with pytest.raises(MeasureError):
        retention.trip_limits([Reading(0.0, -0.3, 1), Reading(1.8, 1.5, 1)])


def test_classify_rails_and_middle():
    assert [retention.classify(v, VDD) for v in (0.1, 0.9, 1.7)] == [0, None, 1]


# crossings and holds

def test_crossing_on_known_ramp():
    times, rising = ramp(2.0, 7.0, -0.3, 0.7)
    assert retention.first_crossing(times, rising, 0.2, True) == pytest.approx(4.5)
    times, falling = ramp(2.0, 7.0, 1.5, 0.5)
    assert retention.first_crossing(times, falling, 1.0, False) == pytest.approx(4.5)
    assert retention.first_crossing(times, falling, 1.0, False, after=5.0) == 5.0


def test_crossing_direction_matters():
    times, rising = ramp(2.0, 7.0, -0.3, 0.7)
    with pytest.raises(MeasureError):
        retention.first_crossing(times, rising, -0.5, False)
    with pytest.raises(MeasureError):
        retention.first_crossing(times, rising, 0.9, True)


def test_hold_time_from_well_return():
    times, well = ramp(1.0, 2.0, 2.43, 1.8)
    supply = [1.8] * len(times)
    _, node = ramp(2.0, 9.0, -0.3, 1.1)
    hold, back = retention.hold_time(times, node, well, supply, 0.4, True, 0.5)
    assert back == pytest.approx(2.0 - 0.02 / 0.63)
    assert hold.crossed and hold.seconds == pytest.approx(2.0 + 7.0 * 0.7 / 1.4 - back)


def test_hold_without_crossing_is_a_bound():
    times, well = ramp(1.0, 2.0, 2.43, 1.8)
    _, node = ramp(2.0, 9.0, -0.3, 0.1)
    hold, back = retention.hold_time(times, node, well, [1.8] * len(times), 0.4, True, 0.5)
    assert not hold.crossed and hold.seconds == pytest.approx(10.0 - back)


def test_worst_of_either_order():
    short, long = Hold(800e-6, True), Hold(5e-3, True)
    assert retention.worst_of(short, long) == short
    assert retention.worst_of(long, short) == short


def test_worst_of_with_bounds():
    crossed, bound = Hold(800e-6, True), Hold(816e-6, False)
    assert retention.worst_of(crossed, bound) == crossed
    assert retention.worst_of(bound, crossed) == crossed
    early = Hold(300e-6, False)
    assert retention.worst_of(crossed, early) == early
    assert retention.worst_of(Hold(50e-3, False), Hold(40e-3, False)) == Hold(40e-3, False)


# ngspice files and logs

def test_read_table(tmp_path):
    table = retention.read_table(CASES / "retention_hold.txt")
    assert list(table) == ["time", "worst", "v(xcore.bdc)", "v(vdd)"]
    assert len(table["worst"]) == 4 and table["worst"][-1] == pytest.approx(0.58)


def test_missing_or_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        retention.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        retention.read_table(CASES / "retention_hold_garbled.txt")
    short = tmp_path / "short.txt"
    short.write_text(" time worst\n 0.0 0.1\n")
    with pytest.raises(MeasureError):
        retention.read_table(short)
    with pytest.raises(MeasureError):
        retention.column(retention.read_table(CASES / "retention_hold.txt"), "v(omax)")


def test_failed_simulation_is_caught():
    lines = (CASES / "retention_failed.log").read_text().splitlines()
    with pytest.raises(MeasureError):
        retention.check_log(lines, "hold0")
    retention.check_log(["Warning: x: IKR too small - model effect disabled!", "doAnalyses: pause requested"],
                        "hold0")


def test_value_outside_samples_fails():
    times, values = ramp(2.0, 7.0, 0.0, 1.0)
    with pytest.raises(MeasureError):
        retention.value_at(times, values, 11.0)


# decks

def test_core_loses_exactly_its_write_drivers():
    core = (retention.ROOT / "spice" / "dahwell_core.spice").read_text()
    text = retention.bench_core(core)
    assert "xwd" not in text and "retention_core" in text and "+ wbl0 wbl1" in text
    with pytest.raises(MeasureError):
        retention.bench_core(core.replace("xwd3 ", "* xwd3 "))


def test_envelope_is_running_extreme():
    lines = retention.envelope("worst", ["v(a)", "v(b)", "v(c)"], highest=False)
    assert lines[0] == "let worst = v(a)"
    assert lines[-1] == "let worst = 0.5*(worst + v(c) - abs(worst - v(c)))"


def test_later_access_wins_where_two_meet():
    controls = retention.Controls()
    controls.write(40, 0, 0xFFFF)
    controls.write(60, 1, 0xFFFF)
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    points = retention.pwl_points(controls, "ws", corner)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert [v for _, v in points][-2:] == [VDD, 0.0] and len(points) == 6
