import math
from pathlib import Path

import numpy
import pytest

from model.retention import (Cell, Curve, Law, Leakage, ModelError, Write, array_worst, bitline_to_storage,
                             fixture_miss, hold_time, kit_mismatch, level_slope, log_slope, log_spread, pair_sigma,
                             percentile, population, read_fixture, threshold_sigma, worst)

CASES = Path(__file__).parent / "cases"


def flat(value):
    return Curve([-1.0, 3.0], [value, value])


def exponential(slope, low=-0.1, high=0.1, points=11):
    offsets = list(numpy.linspace(low, high, points))
    return Law(offsets, [1e-13 * math.exp(slope * offset) for offset in offsets])


def test_worst_in_both_orders():
    assert worst(100e-6, 300e-6) == (100e-6, "0")
    assert worst(300e-6, 100e-6) == (100e-6, "1")
    assert worst(None, 200e-6) == (200e-6, "1")
    with pytest.raises(ModelError):
        worst(None, None)


def test_percentile_of_known_population():
    values = list(range(1, 1001))
    assert percentile(values, 0.01) == 10
    assert percentile(list(reversed(values)), 0.5) == 500
    with pytest.raises(ModelError):
        percentile([], 0.01)


def test_written_level_charge_balance():
    # 0.5 fC into 4 fF is +125 mV, 0.3 of a 0.6 V swing is -180 mV
    write = Write(swing=0.6, ratio_well=0.3, injected=0.5e-15, capacitance=4e-15, start=0.0)
    assert write.level() == pytest.approx(-0.055, abs=1e-9)


def test_arrhenius_fit_returns_its_points():
    leak = Leakage([0.0, 1.0], [100e-15, 50e-15], [1e-15, 1e-15], 85.0, 25.0)
    assert leak.at(0.0, 85.0) == pytest.approx(100e-15)
    assert leak.at(0.0, 25.0) == pytest.approx(1e-15)
    assert leak.at(0.5, 85.0) == pytest.approx(math.sqrt(100e-15 * 50e-15))
    assert 0 < leak.at(0.0, 55.0) < 100e-15


def test_garbled_curve_raises():
    with pytest.raises(ModelError):
        Curve([0.0], [1.0])
    with pytest.raises(ModelError):
        Curve([1.0, 0.0], [1.0, 2.0])


def test_kit_mismatch(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text("+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;\n")
    assert kit_mismatch(tmp_path) == pytest.approx(0.012)
    assert threshold_sigma(0.012, 0.42, 1.0) == pytest.approx(0.0185, abs=1e-4)
    with pytest.raises(ModelError):
        kit_mismatch(tmp_path / "nokit")


def test_zero_current_level_is_skipped():
    leak = Leakage([0.0, 1.0, 1.8], [100e-15, 50e-15, 0.0], [1e-15, 1e-15, 0.0], 85.0, 25.0)
    assert leak.at(0.0, 85.0) == pytest.approx(100e-15)
    with pytest.raises(ModelError):
        Leakage([0.0, 1.0], [0.0, 0.0], [0.0, 0.0], 85.0, 25.0).at(0.5, 85.0)


# population integral

def constant_cell(current, written=0.0, trip=0.6):
    return Cell(flat(3e-15), flat(current), written, trip)


def test_hold_time_known_answer():
    # 3 fF over 0.6 V at 10 pA is 180 us, rising for a '0' and falling for a '1'
    assert hold_time(constant_cell(10e-12), 0.0, 0.6) == pytest.approx(180e-6, rel=1e-3)
    assert hold_time(constant_cell(-10e-12), 1.5, 0.9) == pytest.approx(180e-6, rel=1e-3)
    assert hold_time(constant_cell(10e-12), 0.0, 0.6, scale=2.0) == pytest.approx(90e-6, rel=1e-3)


def test_hold_time_wrong_sign_never_trips():
    assert math.isinf(hold_time(constant_cell(10e-12), 1.5, 0.9))
    assert math.isinf(hold_time(constant_cell(-10e-12), 0.0, 0.6))


def test_hold_time_blocked_part_way():
    # the current reverses at 0.3 V, so a trip point above it is never reached
    cell = Cell(flat(3e-15), Curve([-1.0, 0.25, 0.35, 3.0], [10e-12, 10e-12, -10e-12, -10e-12]), 0.0, 0.6)
    times = hold_time(cell, numpy.array([0.0, 0.0]), numpy.array([0.6, 0.2]))
    assert math.isinf(times[0])
    assert times[1] == pytest.approx(60e-6, rel=1e-2)


def test_population_without_mismatch_is_the_nominal_cell():
    # a 1 nF node makes kT/C negligible, so every cell keeps the nominal 0.6 V at 10 nA, 60 ms
    cell = Cell(flat(1e-9), flat(10e-9), 0.0, 0.6)
    times, written, noise = population(cell, exponential(-30.0), 0.2, -1.0, 0.0, 0.0, 85.0, 1000, 7)
    assert noise < 1e-5
    assert numpy.allclose(times, 60e-3, rtol=1e-3)


def test_population_slower_leak_lives_longer():
    cell = Cell(flat(1e-9), flat(10e-9), 0.0, 0.6)
    times, _, _ = population(cell, exponential(-30.0), 0.0, -1.0, 0.02, 0.0, 85.0, 2000, 7)
    fast = percentile(times, 0.01)
    slow = percentile(times, 0.99)
    # exp(30 * 2.33 * 0.02) is about 4 either way
    assert fast == pytest.approx(60e-3 / math.exp(30 * 0.02 * 2.33), rel=0.15)
    assert slow == pytest.approx(60e-3 * math.exp(30 * 0.02 * 2.33), rel=0.15)


def test_same_seed_same_population():
    cell = Cell(flat(3e-15), flat(10e-15), 0.0, 0.6)
    first, _, _ = population(cell, exponential(-30.0), 0.2, -1.0, 0.02, 0.03, 85.0, 500, 7)
    second, _, _ = population(cell, exponential(-30.0), 0.2, -1.0, 0.02, 0.03, 85.0, 500, 7)
    assert numpy.array_equal(first, second)


def test_population_held_at_each_column_trip():
    # 10 nA into 1 nF is 10 V/s, so trips of 0.3 and 0.6 V take 30 and 60 ms, column by column
    cell = Cell(flat(1e-9), flat(10e-9), 0.0, 0.9)
    times, _, _ = population(cell, exponential(-30.0), 0.0, -1.0, 0.0, 0.0, 85.0, 6, 7, trips=[0.3, 0.6])
    assert numpy.allclose(times, [30e-3, 60e-3] * 3, rtol=1e-3)
    times, _, _ = population(cell, exponential(-30.0), 0.0, -1.0, 0.0, 0.0, 85.0, 6, 7, trips=[0.6, 0.3])
    assert numpy.allclose(times, [60e-3, 30e-3] * 3, rtol=1e-3)


def test_population_latch_spread():
    # 30 mV of latch sigma on the trip is 3 ms of sigma at 10 V/s, with the read device's drawn too
    cell = Cell(flat(1e-9), flat(10e-9), 0.0, 0.6)
    times, _, _ = population(cell, exponential(-30.0), 0.0, -1.0, 0.0, 0.0, 85.0, 20_000, 7, sigma_latch=0.03)
    assert numpy.mean(times) == pytest.approx(60e-3, rel=1e-2)
    assert numpy.std(times) == pytest.approx(3e-3, rel=0.05)
    both, _, _ = population(cell, exponential(-30.0), 0.0, -1.0, 0.0, 0.04, 85.0, 20_000, 7, sigma_latch=0.03)
    assert numpy.std(both) == pytest.approx(5e-3, rel=0.05)


def test_population_without_latch_keeps_its_draws():
    # the latch's draw comes last, so the write and read draws of a seed do not move
    cell = Cell(flat(3e-15), flat(10e-15), 0.0, 0.6)
    first, written, _ = population(cell, exponential(-30.0), 0.2, -1.0, 0.02, 0.03, 85.0, 500, 7)
    second, again, _ = population(cell, exponential(-30.0), 0.2, -1.0, 0.02, 0.03, 85.0, 500, 7, trips=[0.6])
    assert numpy.array_equal(first, second) and numpy.array_equal(written, again)


def test_population_garbled_trips_raise():
    cell = constant_cell(10e-15)
    for trips in ([], [0.6, float("nan")]):
        with pytest.raises(ModelError):
            population(cell, exponential(-30.0), 0.0, -1.0, 0.0, 0.0, 85.0, 10, 7, trips=trips)


def test_pair_sigma_of_the_latch():
    # the read column's pfet_01v8 pair, 5.6 um by 0.5 um: 5.856 mV um x sqrt(2 / 2.8)
    assert pair_sigma(5.856e-3, 5.6, 0.5) == pytest.approx(4.949e-3, rel=1e-3)


def test_log_slope_known_answer():
    levels = list(numpy.linspace(0.6, 0.8, 21))
    currents = [-1e-6 * math.exp(-12.0 * (level - 0.7)) for level in levels]
    assert log_slope(levels, currents, 0.7) == pytest.approx(-12.0, rel=1e-6)
    assert log_slope(levels, currents, 0.6) == pytest.approx(-12.0, rel=1e-6)
    assert log_slope(levels, currents, 0.8) == pytest.approx(-12.0, rel=1e-6)
    rising = [1e-6 * math.exp(8.0 * (level - 0.7)) for level in levels]
    assert log_slope(levels, rising, 0.73) == pytest.approx(8.0, rel=1e-6)


def test_log_slope_garbled_raises():
    with pytest.raises(ModelError):
        log_slope([0.6, 0.7], [1e-6, 2e-6], 0.9)
    with pytest.raises(ModelError):
        log_slope([0.7, 0.6], [1e-6, 2e-6], 0.65)
    with pytest.raises(ModelError):
        log_slope([0.6, 0.7], [1e-6, 0.0], 0.65)
    with pytest.raises(ModelError):
        log_slope([0.6], [1e-6], 0.6)


def test_bitline_offset_at_the_storage_node():
    # 5 mV of 0.1 V is 5 % of the current, which 12 per volt of ln I makes 4.2 mV of storage level
    assert bitline_to_storage(5e-3, 0.1, -12.0) == pytest.approx(5e-3 / 1.2)
    assert bitline_to_storage(5e-3, 0.1, 12.0) == pytest.approx(5e-3 / 1.2)
    for reference, slope in ((0.0, 12.0), (0.1, 0.0), (0.1, float("nan"))):
        with pytest.raises(ModelError):
            bitline_to_storage(5e-3, reference, slope)


def test_level_slope_from_both_signs():
    # a '0' lands 4 mV lower at -50 mV and 6 mV higher at +50 mV: 0.1 V/V
    assert level_slope(-0.204, -0.194, 0.05) == pytest.approx(0.1)
    assert level_slope(-0.194, -0.204, 0.05) == pytest.approx(-0.1)
    for minus, plus, shift in ((-0.2, -0.19, 0.0), (-0.2, float("nan"), 0.05)):
        with pytest.raises(ModelError):
            level_slope(minus, plus, shift)


def test_garbled_leakage_raises():
    with pytest.raises(ModelError):
        Leakage([0.0, 1.0], [1e-15], [1e-16, 1e-16], 85.0, 25.0)
    with pytest.raises(ModelError):
        Leakage([0.0, 1.0], [1e-15, 1e-15], [1e-16, 1e-16], 85.0, 85.0)
    with pytest.raises(ModelError):
        Curve([0.0, 1.0], [1e-15, float("nan")])


def test_curve_mean_of_a_ramp():
    ramp = Curve([0.0, 1.0], [2e-15, 4e-15])
    assert ramp.mean(0.0, 1.0) == pytest.approx(3e-15)
    assert ramp.mean(1.0, 0.0) == pytest.approx(3e-15)
    assert ramp.mean(0.5, 0.5) == pytest.approx(3e-15)


def test_hold_start_follows_the_bitline():
    # 0.01 of a 1.8 V bitline step lifts a '0' by 18 mV, and pulls a '1' down as much
    zero = Write(swing=0.6, ratio_well=0.3, injected=0.5e-15, capacitance=4e-15, start=0.0,
                 ratio_bitline=0.01, bitline_step=1.8)
    one = Write(swing=0.6, ratio_well=0.3, injected=0.5e-15, capacitance=4e-15, start=1.8,
                ratio_bitline=0.01, bitline_step=-1.8)
    assert zero.hold_start() == pytest.approx(-0.055 + 0.018, abs=1e-9)
    assert one.hold_start() == pytest.approx(1.745 - 0.018, abs=1e-9)


# leakage law against the write device's offset

def test_law_known_answer():
    law = exponential(-15.0)
    assert law.scale(0.0) == pytest.approx(1.0)
    assert law.scale(-0.1) == pytest.approx(math.exp(1.5), rel=1e-9)
    assert law.scale(0.06) == pytest.approx(math.exp(-0.9), rel=1e-9)


def test_law_follows_each_side_and_carries_on_past_the_ends():
    # 16 per volt for a smaller |Vt|, 8 for a larger one, negative currents as into a '1'
    offsets = [-0.1, -0.05, 0.0, 0.05, 0.1]
    law = Law(offsets, [-1e-13 * math.exp(-16.0 * x if x < 0 else -8.0 * x) for x in offsets])
    assert law.scale(-0.1) == pytest.approx(math.exp(1.6))
    assert law.scale(0.1) == pytest.approx(math.exp(-0.8))
    assert law.scale(-0.15) == pytest.approx(math.exp(2.4))
    assert law.scale(0.15) == pytest.approx(math.exp(-1.2))
    assert numpy.allclose(law.scale(numpy.array([0.1, -0.1])), [math.exp(-0.8), math.exp(1.6)])


def test_law_spread_of_a_linear_law():
    # ln I moves 30 per volt, so 20 mV of sigma spreads it by 0.6
    assert exponential(-30.0).spread(0.02, 200_000, 7) == pytest.approx(0.6, rel=0.01)


def test_garbled_law_raises():
    with pytest.raises(ModelError):
        Law([0.0, 0.1], [1e-13, 1e-14])
    with pytest.raises(ModelError):
        Law([0.0, 0.05, 0.1], [1e-13, 1e-14, 1e-15])
    with pytest.raises(ModelError):
        Law([-0.1, 0.1, 0.0], [1e-13, 1e-14, 1e-15])
    with pytest.raises(ModelError):
        Law([-0.1, 0.0, 0.1], [1e-13, 0.0, 1e-15])
    with pytest.raises(ModelError):
        Law([-0.1, 0.0, 0.1], [1e-13, -1e-14, 1e-15])
    with pytest.raises(ModelError):
        Law([-0.1, 0.0, 0.1], [1e-13, float("nan"), 1e-15])


def test_law_meets_the_fixture_at_minus_100_mv():
    exact, law = read_fixture(CASES / "model_fixture_fs_cold.txt")
    assert exact.offsets[0] <= -0.1 and exact.offsets[-1] >= 0.1
    # a larger |Vt| leaks less, on the device and on the law alike
    assert exact.scale(-0.1) > 1 > exact.scale(0.1)
    assert law.scale(-0.1) > 1 > law.scale(0.1)
    assert fixture_miss(exact, law, -0.1) < 0.10


def test_fixture_miss_known_answer_and_order():
    steep, shallow = exponential(-16.0), exponential(-12.0)
    assert fixture_miss(steep, shallow, -0.1) == pytest.approx(math.exp(0.4) - 1)
    assert fixture_miss(shallow, steep, -0.1) == pytest.approx(1 - math.exp(-0.4))
    assert fixture_miss(steep, steep, -0.1) == pytest.approx(0.0)


def test_garbled_or_missing_fixture_raises():
    for name in ["model_fixture_garbled.txt", "model_fixture_unnamed.txt", "model_fixture_missing.txt"]:
        with pytest.raises(ModelError):
            read_fixture(CASES / name)


# worst cell of each array

def test_array_worst_in_both_orders():
    times = numpy.arange(1.0, 9.0)
    assert list(array_worst(times, 4)) == [1.0, 5.0]
    assert list(array_worst(times[::-1], 4)) == [5.0, 1.0]
    # a remainder short of an array is left out
    assert list(array_worst(numpy.arange(1.0, 11.0), 4)) == [1.0, 5.0]
    with pytest.raises(ModelError):
        array_worst([1.0, 2.0], 4)


def test_log_spread_known_answer():
    assert log_spread([math.exp(-1) * 1e-13, math.exp(1) * 1e-13]) == pytest.approx(math.sqrt(2))
    assert log_spread([-2e-13, -2e-13 * math.e ** 2]) == pytest.approx(math.sqrt(2))
    for garbled in ([1e-13], [1e-13, 0.0], [1e-13, -1e-13], [1e-13, float("nan")]):
        with pytest.raises(ModelError):
            log_spread(garbled)
