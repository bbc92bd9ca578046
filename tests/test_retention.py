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


def column_trips(spread=0.0):
    # unequal trips, so that a search that mixes up its columns is caught
    return [TRIP + spread * ((7 * bit) % 16 - 7.5) / 7.5 for bit in retention.BITS]


GAIN = 0.8


def offsets():
    # unequal latch thresholds on the sample difference, as the extracted array's columns have
    return [0.010 + 0.003 * ((5 * bit) % 16) for bit in retention.BITS]


def fake_word(trip, polarity=1, sign=1, thresholds=None):
    """READ_WORD for a word whose columns trip at TRIP (one value, or one a column), each latch firing
    at its own threshold on the sample difference, which falls by GAIN a volt of stored level."""
    trips = trip if isinstance(trip, list) else [trip] * 16
    calls = []

    def read_word(levels):
        calls.append(list(levels))
        readings = []
        for wbl, limit, offset in zip(levels, trips, thresholds or offsets()):
            diff = offset + GAIN * (limit - written(wbl))
            readings.append(Reading(wbl, written(wbl), int(diff < offset) ^ (1 - polarity), sign * diff))
        return readings

    return read_word, calls


def ramp(start, stop, low, high, end=10.0, step=0.1):
    times = [k * step for k in range(int(round(end / step)) + 1)]
    values = [low + (high - low) * min(max((t - start) / (stop - start), 0.0), 1.0) for t in times]
    return times, values


# trip search

def test_search_resolves_every_column():
    trips = column_trips(0.03)
    read_word, calls = fake_word(trips)
    columns, history = retention.search_trip(read_word, VDD, rounds=12)
    assert len(calls) <= 10 and len(history) == 16
    for (low, high), trip in zip(columns, trips):
        assert low <= trip <= high
        assert high - low <= 0.93 * retention.TRIP_TOLERANCE_V + 1e-9


def test_reads_aim_by_the_slope_of_the_difference():
    trips = [TRIP] * 16
    trips[3] = TRIP + 0.1
    trips[4] = TRIP - 0.1
    read_word, calls = fake_word(trips)
    retention.search_trip(read_word, VDD, rounds=12)
    guess = calls[1][0]
    assert calls[1] == [guess] * 16
    # the coarse round changes data between 0.84 and 0.96 V on the bitline
    assert guess == pytest.approx(0.90)
    # the slope of the difference across that change, columns 7 and 8, with their own thresholds
    below, above = offsets()[7] + GAIN * (TRIP - written(0.84)), offsets()[8] + GAIN * (TRIP - written(0.96))
    slope = (above - below) / 0.12
    # each column's first aim is where that slope takes its difference to LATCH_CENTRE_V
    for bit in (3, 4, 9):
        diff = offsets()[bit] + GAIN * (trips[bit] - written(guess))
        assert calls[2][bit] == pytest.approx(guess + (retention.LATCH_CENTRE_V - diff) / slope)


def test_column_steps_on_its_own_secant_until_its_data_changes():
    # equal thresholds but column 3's, which lies far below LATCH_CENTRE_V
    thresholds = [0.02] * 16
    thresholds[3] = -0.04
    read_word, calls = fake_word(TRIP, thresholds=thresholds)
    columns, _ = retention.search_trip(read_word, VDD, rounds=12)
    own = GAIN * 0.93
    # its aim lies below the '0' it read, so it moves up by the tolerance alone
    assert calls[2][3] == pytest.approx(calls[1][3] + retention.TRIP_TOLERANCE_V)
    assert calls[3][3] == pytest.approx(calls[2][3] + retention.LATCH_SPREAD_V / own)
    assert calls[4][3] == pytest.approx(calls[3][3] + 2 * retention.LATCH_SPREAD_V / own)
    low, high = columns[3]
    assert low <= TRIP <= high and high - low < 0.005


def test_search_follows_trip_near_either_end():
    for trip in (-0.25, 1.2):
        columns, _ = retention.search_trip(fake_word(trip)[0], VDD, rounds=12)
        assert all(low <= trip <= high and high - low < 0.005 for low, high in columns)


def test_column_far_from_the_others_is_followed():
    trips = [TRIP] * 16
    trips[3] = TRIP + 0.2
    columns, history = retention.search_trip(fake_word(trips)[0], VDD, rounds=12)
    low, high = columns[3]
    assert low <= TRIP + 0.2 <= high and high - low < 0.005
    assert all(low <= TRIP <= high for low, high in columns[:3] + columns[4:])


def test_search_stops_once_every_pair_is_closed():
    read_word, calls = fake_word(TRIP)
    columns, history = retention.search_trip(read_word, VDD, rounds=20)
    assert len(calls) < 10
    assert all(len(past) == len(calls) for past in history)


def test_column_that_never_changes_fails():
    trips = [TRIP] * 16
    trips[9] = 5.0
    with pytest.raises(MeasureError, match="column 9"):
        retention.search_trip(fake_word(trips)[0], VDD)


def test_swapped_difference_fails():
    with pytest.raises(MeasureError, match="does not fall with the level"):
        retention.search_trip(fake_word(TRIP, sign=-1)[0], VDD)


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
    assert "retention_core" in text and "+ wdv0 wdv1" in text and "+ wds0 wds1" in text
    assert "xwd3 ws wdata3 wbl3 wdv3 wds3 dahwell_write_driver" in text
    assert not [line for line in text.splitlines() if line.startswith("xwd") and (" vdd " in line or " vss " in line)]
    with pytest.raises(MeasureError):
        retention.bench_core(core.replace("xwd3 ", "* xwd3 "))
    with pytest.raises(MeasureError):
        retention.bench_core(core.replace("wbl3 vdd vss", "wbl3 vss vdd"))


def test_drivers_write_high_levels_from_vdd_and_low_ones_from_vss():
    corner = retention.Corner("ss_cold", 1.62, 0.9, Path("."), Path("h"), Path("n"))
    high, low, data = retention.drive_points([], corner)
    assert high == [(0.0, 0.0), (20.0, 1.62)] and low == [(0.0, 0.0)] and data == [(0.0, 0.0)]
    high, low, data = retention.drive_points([1.0, 0.4], corner)
    on = retention.LEVEL_EDGE + 0.9
    assert high[2:] == [(pytest.approx(on), 1.62), (pytest.approx(on + 0.1), 1.0),
                        (pytest.approx(on + 22), 1.0), (pytest.approx(on + 22.1), 1.62)]
    later = on + retention.ROUND_NS
    assert low[1:] == [(pytest.approx(later), 0.0), (pytest.approx(later + 0.1), 0.4),
                       (pytest.approx(later + 22), 0.4), (pytest.approx(later + 22.1), 0.0)]
    # '1' for the level from the VDD pin, then '0' for the one from the VSS pin
    assert [v for _, v in data] == [0.0, 0.0, 1.62, 1.62, 0.0]
    assert len(high) == 6 and len(low) == 5


def test_clock_gives_one_pulse_a_read():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    assert retention.clock_points(corner) == [(0.0, 0.0), (1.0, 0.0)]
    points = retention.clock_points(corner, [100.0, 180.0])
    times = [t for t, _ in points]
    assert times == sorted(times)
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == VDD and before == 0.0]
    assert rises == pytest.approx([105.1, 185.1])
    assert max(v for _, v in points) == VDD


def test_trip_rounds_write_then_read():
    controls = retention.trip_controls(rounds=3)
    reads = [retention.READ_EDGE + retention.ROUND_NS * k for k in range(3)]
    assert [at for at, _, new in controls.changes("sae_en") if new] == reads
    writes = [retention.LEVEL_EDGE + retention.ROUND_NS * k for k in range(3)]
    assert [at for at, _, new in controls.changes(f"wwl{retention.TARGET_ROW}") if new] == [45] + [w + 5 for w in writes]
    assert controls.changes("wdq0") == []
    assert controls.changes("ws")[:2] == [(40, 0, 1), (writes[0] + 20, 1, 0)]
    assert all(write + 25 <= read for write, read in zip(writes, reads))
    other = retention.trip_controls(row=4, rounds=2)
    assert [at for at, _, new in other.changes("rwl4") if new] == reads[:2]
    assert not [change for change in other.changes(f"rwl{retention.TARGET_ROW}") if change[2]]


def test_one_hold_pulses_rows_in_turn_under_one_well():
    controls, last = retention.hold_controls(0xFFFF)
    assert last == 40 + 20 * 15
    first = last - 20 - 140
    # one well for rows 0 to 14, then row 15's own access, as in the older form
    assert controls.changes("bdc_en") == [(first, 0, 1), (last - 5, 1, 0), (last, 0, 1), (last + 15, 1, 0)]
    assert controls.changes("ws") == [(first, 0, 1), (last + 20, 1, 0)]
    pulses = [[at for at, _, _ in controls.changes(f"wwl{row}")] for row in retention.ROWS]
    assert pulses[0] == [first + 5, first + 10] and pulses[15] == [last + 5, last + 10]
    assert all(later[0] >= earlier[1] + 5 for earlier, later in zip(pulses, pulses[1:]))
    assert controls.changes("wdq7") == [(first, 0, 1)]
    older, older_last = retention.hold_controls(0xFFFF, one_well=False)
    assert older_last == last and len(older.changes("bdc_en")) == 32
    for name in ("wwl14", "wwl15"):
        assert controls.changes(name) == older.changes(name)
    assert older.changes("bdc_en")[-3:] == controls.changes("bdc_en")[-3:]


def test_deck_feeds_each_driver_from_its_own_supply(tmp_path):
    corner = retention.Corner("tt", VDD, 0.6, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = retention.deck(corner)
    assert text.splitlines()[0].startswith("Dahwell retention")
    assert "v_wdv15 wdv15 0 pwl(0 0 {t_ramp} {vdd})" in text and "v_wds15 wds15 0 pwl(0 0 1 0)" in text
    assert "+ wdv0 wdv1 wdv2" in text and "+ wds0 wds1 wds2" in text and text.count("retention_core") == 3
    assert "vclk clk_src 0 pwl(0 0 1 0)" in text
    assert ".option klu" in text and "bypass" not in text


def test_leak_deck_holds_the_written_level(tmp_path):
    corner = retention.Corner("tt", VDD, 0.6, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    text = retention.leak_deck(corner, -0.2305)
    assert "v_dn dn 0 pwl(0 0 {t_ramp} -0.2305)" in text and "retention_bitcell" in text


class FakeSession:
    """Stands in for ngspice: each round's level write stores written(level) on the target row, and a
    read gives '1' above the column's trip, with the samples' difference falling through the latch's
    threshold there. STOP_AT ends the transient early."""

    name = "retention"

    def __init__(self, stop_at=None, latch=True, trips=None):
        self.commands, self.stop_at, self.latch = [], stop_at, latch
        self.trips = trips or [TRIP] * 16
        self.pins = {}

    def run(self, commands, what):
        self.commands.append((what, list(commands)))
        for command in commands:
            for pin in ("wdv", "wds"):
                if command.startswith(f"alter @v_{pin}"):
                    bit = int(command.split(f"@v_{pin}")[1].split("[")[0])
                    values = [float(word) for word in command.split("[")[2].strip(" ]").split()]
                    self.pins[(pin, bit)] = list(zip(values[0::2], values[1::2]))
        return []

    def levels(self, bit):
        """Each round's bitline level, from whichever pin moved at its write."""
        found = []
        for k in range(retention.TRIP_ROUNDS):
            at = (retention.LEVEL_EDGE + retention.ROUND_NS * k + 0.6 + 0.1) * 1e-9
            for pin, rest in (("wdv", VDD), ("wds", 0.0)):
                moved = [v for t, v in self.pins[(pin, bit)] if abs(t - at) < 1e-12 and v != rest]
                if moved:
                    found.append(moved[0])
        return found

    def table(self, vectors, what):
        offsets = retention.round_offsets(retention.TRIP_ROUNDS)
        end = retention.TRIP_END + offsets[-1] if self.stop_at is None else self.stop_at
        times = [k * 0.5e-9 for k in range(int(end / 0.5) + 1)]
        table = {"time": times}
        rounds = [(retention.LEVEL_EDGE + offset, retention.READ_EDGE + offset) for offset in offsets]
        for bit in retention.BITS:
            node, output, sample = [], [], []
            for t in times:
                level, bit_out = -0.3, 0.0
                for (write, read), wbl in zip(rounds, self.levels(bit)):
                    if t * 1e9 > write + 10:
                        level = written(wbl)
                    if t * 1e9 > read + 8:
                        bit_out = VDD if level > self.trips[bit] else 0.0
                node.append(level)
                output.append(bit_out)
                sample.append(0.1 + GAIN * (self.trips[bit] - level))
            table[retention.dn(retention.TARGET_ROW, bit)] = node
            table[f"v(rdata{bit})"] = output
            table[f"v(xcore.xrc{bit}.sample)"] = sample
            table[f"v(xcore.xrc{bit}.reference)"] = [0.1] * len(times)
        in_read = [any(read + 5 < t * 1e9 < read + 10 for _, read in rounds) for t in times]
        table["v(sae)"] = [VDD if (flag and self.latch) else 0.0 for flag in in_read]
        return table


def test_trip_search_in_one_transient():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    trips = column_trips(0.02)
    session = FakeSession(trips=trips)
    columns, history = retention.characterise(session, corner)
    for (low, high), trip in zip(columns, trips):
        assert low <= trip <= high and high - low < 0.004
    assert len({len(past) for past in history}) == 1
    first, *later = session.commands
    last_end = retention.TRIP_END + retention.ROUND_NS * (retention.TRIP_ROUNDS - 1)
    assert first[0] == "row15_round1" and any(c == f"tran 20p {last_end}n 0 0.5n" for c in first[1])
    assert any(c.startswith("stop when time > ") for c in first[1])
    assert [what for what, _ in later] == [f"row15_round{k}" for k in range(2, len(later) + 2)]
    assert all(commands[-1] == "resume" for _, commands in later)
    assert not [c for _, commands in later for c in commands if c.startswith("alter @v_ws")]
    assert all(any(c.startswith("alter @v_wdq0") for c in commands) for _, commands in later)


def test_trip_search_that_stops_early_or_never_latches_fails():
    corner = retention.Corner("tt", VDD, 0.6, Path("."), Path("h"), Path("n"))
    with pytest.raises(MeasureError):
        retention.characterise(FakeSession(stop_at=90.0), corner)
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


class FakeHold:
    """Stands in for ngspice in both holds: the well returns at 60 ns, and every node moves linearly
    from its start toward its data's far rail, each column at its own rate."""

    name = "retention"

    def __init__(self, folder, start, rate, columns):
        self.folder, self.start, self.rate, self.columns = folder, start, rate, columns
        self.commands = []

    def run(self, commands, what):
        self.commands.append((what, list(commands)))
        return []

    def level(self, data, node, t):
        bit = int(node.split("c")[-1].split("_")[0])
        sign = 1 if data == 0 else -1
        return self.start[data] + sign * self.rate[bit] * max(t - 100e-9, 0.0)

    def table(self, vectors, what):
        data = int(what[4])
        times = [k * 1e-6 for k in range(0, 2001)]
        times = sorted(set([0.0, 50e-9, 60e-9, 70e-9, 100e-9] + times))
        nodes = [retention.dn(row, bit) for row in retention.ROWS for bit in retention.BITS]
        table = {"time": times}
        if what.endswith("_nodes"):
            for node in nodes:
                table[node] = [self.level(data, node, t) for t in times]
            (self.folder / f"{self.name}_{what}.txt").write_text("x\n")
            return table
        limits = {node: self.columns[int(node.split("c")[-1].split("_")[0])][data] for node in nodes}
        distance = [[self.level(data, node, t) - limits[node] for t in times] for node in nodes]
        pick = max if data == 0 else min
        table["worst"] = [pick(column[k] for column in distance) for k in range(len(times))]
        table["level"] = [pick(self.level(data, node, t) for node in nodes) for t in times]
        table["v(xcore.bdc)"] = [VDD + 0.6 if t < 60e-9 else VDD for t in times]
        table["v(vdd)"] = [VDD] * len(times)
        table[retention.WRITE_LINE] = [VDD] * len(times)
        return table


def test_each_cell_held_to_its_own_column_less_margin(tmp_path):
    corner = retention.Corner("tt", VDD, 0.6, tmp_path, tmp_path / "h", tmp_path / "n")
    # column 2 leaks fastest and ends highest, but column 5's lower trip makes it fail first
    columns = [(0.60, 0.61)] * 16
    columns[5] = (0.50, 0.51)
    rate = [1e3] * 16
    rate[2] = 1.05e3
    session = FakeHold(tmp_path, {0: -0.2, 1: 1.4}, rate, columns)
    extreme = {}
    margin = retention.READ_MARGIN_V
    results = retention.hold(session, corner, columns, extreme)
    zero, zero_alone, zero_common, back, start = results[0]
    assert back == pytest.approx(60e-9, abs=1e-9)
    assert start == pytest.approx(-0.2)
    assert zero.crossed and zero.seconds == pytest.approx((0.50 - margin + 0.2) / 1e3 + 40e-9, rel=2e-3)
    assert zero_alone.seconds == pytest.approx((0.50 + 0.2) / 1e3 + 40e-9, rel=2e-3)
    assert extreme[0][0].endswith("c05_dn)") and extreme[0][2] == pytest.approx(0.50 - margin)
    stops = [c for c in session.commands[0][1] if c.startswith("stop when")]
    assert len(stops) == 256
    assert stops[5].endswith("gt 0.605") and stops[2].endswith("gt 0.605")
    # every cell at the word's median trip: column 2, the highest level, sets it
    assert zero_common.seconds == pytest.approx((0.605 + 0.2) / 1.05e3 + 40e-9, rel=2e-3)

    # the '1' falls to its column's upper limit plus the margin, column 2 first
    one, one_alone, _, _, one_start = results[1]
    assert one_start == pytest.approx(1.4, abs=1e-3)
    assert one.seconds == pytest.approx((1.4 - 0.61 - margin) / 1.05e3 + 40e-9, rel=2e-3)
    assert extreme[1][0].endswith("c02_dn)") and extreme[1][2] == pytest.approx(0.61 + margin)
    assert [c for c in session.commands if c[0] == "hold1"][0][1][-257].endswith("lt 0.51")


def test_word_spread_about_the_reference_row():
    words = {(15, 0): (0.60, 0.62), (15, 1): (0.70, 0.70), (3, 0): (0.64, 0.66), (3, 1): (0.65, 0.65)}
    assert retention.spread(words) == pytest.approx([0.04, -0.05])
    assert retention.spread({**words, (3, 0): (0.56, 0.58)})[0] == pytest.approx(-0.04)
    with pytest.raises(MeasureError):
        retention.spread({(3, 0): (0.6, 0.6), (4, 0): (0.6, 0.6)})


def test_median_trip_of_unordered_columns():
    columns = [(0.70, 0.72), (0.50, 0.52), (0.60, 0.60), (0.90, 0.90)]
    assert retention.median_trip(columns) == pytest.approx(0.655)
    assert retention.median_trip(columns[::-1]) == pytest.approx(0.655)
    assert retention.median_trip(columns[:3]) == pytest.approx(0.60)
    with pytest.raises(MeasureError):
        retention.median_trip([])


def test_coarse_round_does_not_bound_the_trip():
    read_word, calls = fake_word(TRIP)

    def contrary_coarse(levels):
        readings = read_word(levels)
        if len(calls) == 1:
            # neighbours at other levels move column 9's coarse read to the other side
            readings[9] = Reading(readings[9].wbl, readings[9].level, 1 - readings[9].bit, readings[9].diff)
        return readings

    columns, _ = retention.search_trip(contrary_coarse, VDD, rounds=12)
    assert all(low <= TRIP <= high and high - low < 0.005 for low, high in columns)
