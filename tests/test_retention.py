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

def test_core_brings_out_write_driver_supplies():
    core = (retention.ROOT / "spice" / "dahwell_core.spice").read_text()
    text = retention.bench_core(core)
    assert "retention_core" in text and "+ wdv0 wdv1" in text
    assert "xwd3 ws wdata3 wbl3 wdv3 vss dahwell_write_driver" in text
    assert not [line for line in text.splitlines() if line.startswith("xwd") and " vdd " in line]
    with pytest.raises(MeasureError):
        retention.bench_core(core.replace("xwd3 ", "* xwd3 "))
    with pytest.raises(MeasureError):
        retention.bench_core(core.replace("wbl3 vdd vss", "wbl3 vss vdd"))


def test_supply_drops_to_each_round_level():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    assert retention.supply_points([], corner) == [(0.0, 0.0), (20.0, VDD)]
    first = retention.supply_points([0.5], corner)
    assert first == [(0.0, 0.0), (20.0, VDD), (pytest.approx(60.6), VDD), (pytest.approx(60.7), 0.5),
                     (pytest.approx(82.6), 0.5), (pytest.approx(82.7), VDD)]
    both = retention.supply_points([0.5, 1.2], corner)
    assert both[:6] == first
    assert [t for t, _ in both[6:]] == pytest.approx([140.6, 140.7, 162.6, 162.7])
    assert both[7][1] == 1.2


def test_clock_runs_only_around_reads():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    assert retention.clock_points(corner) == [(0.0, 0.0), (1.0, 0.0)]
    points = retention.clock_points(corner, [100.0, 180.0])
    times = [t for t, _ in points]
    assert times == sorted(times)
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == VDD and before == 0.0]
    assert rises == pytest.approx([95.1, 100.1, 105.1, 110.1, 115.1, 175.1, 180.1, 185.1, 190.1, 195.1])
    assert max(v for _, v in points) == VDD


def test_trip_rounds_write_ones_and_read_twice():
    controls = retention.trip_controls()
    assert [at for at, _, new in controls.changes("sae_en") if new] == [100, 180]
    assert [at for at, _, new in controls.changes(f"wwl{retention.TARGET_ROW}") if new] == [45, 65, 145]
    assert controls.changes("wdq0") == [(60, 0, 1)]
    assert controls.changes("ws") == [(40, 0, 1), (80, 1, 0), (140, 0, 1), (160, 1, 0)]


def test_deck_feeds_each_driver_from_its_own_supply(tmp_path):
    corner = retention.Corner("tt", VDD, 0.6, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = retention.deck(corner)
    assert text.splitlines()[0].startswith("Dahwell retention")
    assert "v_wdv15 wdv15 0 pwl(0 0 {t_ramp} {vdd})" in text
    assert "+ wdv0 wdv1 wdv2" in text and text.count("retention_core") == 3
    assert "vclk clk_src 0 pwl(0 0 1 0)" in text


def test_leak_deck_holds_the_written_level(tmp_path):
    corner = retention.Corner("tt", VDD, 0.6, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = retention.leak_deck(corner, -0.2305)
    assert "v_dn dn 0 pwl(0 0 {t_ramp} -0.2305)" in text and "retention_bitcell" in text


class FakeSession:
    """Stands in for ngspice: each round's level write stores written(level) on the target row, and a
    read gives '1' above TRIP. STOP_AT ends the transient early."""

    name = "retention"

    def __init__(self, stop_at=None, latch=True):
        self.commands, self.stop_at, self.latch = [], stop_at, latch
        self.supplies = {}

    def run(self, commands, what):
        self.commands.append((what, list(commands)))
        for command in commands:
            if command.startswith("alter @v_wdv"):
                bit = int(command.split("@v_wdv")[1].split("[")[0])
                values = [float(word) for word in command.split("[")[2].strip(" ]").split()]
                self.supplies[bit] = [value - VDD for value in values[5::2]]
        return []

    def table(self, vectors, what):
        end = 200.0 if self.stop_at is None else self.stop_at
        times = [k * 0.5e-9 for k in range(int(end / 0.5) + 1)]
        table = {"time": times}
        rounds = [(retention.LEVEL_EDGE + offset, retention.READ_EDGE + offset) for offset in (0, retention.ROUND_NS)]
        for bit in retention.BITS:
            offsets = self.supplies[bit][1::4]
            node, output = [], []
            for t in times:
                level, bit_out = -0.3, 0.0
                for (write, read), offset in zip(rounds, offsets):
                    if t * 1e9 > write + 10:
                        level = written(VDD + offset)
                    if t * 1e9 > read + 8:
                        bit_out = VDD if level > TRIP else 0.0
                node.append(level)
                output.append(bit_out)
            table[retention.dn(retention.TARGET_ROW, bit)] = node
            table[f"v(rdata{bit})"] = output
        in_read = [any(read < t * 1e9 < read + 5 for _, read in rounds) for t in times]
        table["v(sae)"] = [VDD if (flag and self.latch) else 0.0 for flag in in_read]
        return table


def test_trip_search_in_one_transient():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    session = FakeSession()
    (low, high), readings = retention.characterise(session, corner)
    assert low <= TRIP <= high and high - low < 0.01
    assert len(readings) == 32
    first, second = session.commands
    assert first[0] == "round1" and any(c.startswith("tran 20p 200") for c in first[1])
    assert any(c.startswith("stop when time > 1.2") for c in first[1])
    assert second[0] == "round2" and second[1][-1] == "resume"
    assert not [c for c in second[1] if c.startswith("alter @v_ws")]


def test_trip_search_that_stops_early_or_never_latches_fails():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    with pytest.raises(MeasureError):
        retention.characterise(FakeSession(stop_at=150.0), corner)
    with pytest.raises(MeasureError):
        retention.characterise(FakeSession(latch=False), corner)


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
