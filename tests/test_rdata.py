from pathlib import Path

import pytest

import rdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp(start, stop, low, high, end=40.0, step=0.05):
    """Time in ns and a level moving linearly from low to high between start and stop."""
    time, values = [], []
    t = 0.0
    while t <= end + 1e-9:
        share = min(max((t - start) / (stop - start), 0.0), 1.0)
        time.append(t)
        values.append(low + share * (high - low))
        t += step
    return time, values


def word(time, bit_waves):
    """16 bits: the given waveforms, every other bit held low."""
    flat = [0.0] * len(time)
    return {bit: bit_waves.get(bit, flat) for bit in range(16)}


def test_crossing_rising_and_falling():
    time, up = ramp(2.0, 12.0, 0.0, VDD)
    assert rdata.crossing(time, up, VDD / 2, 0.0, rising=True) == pytest.approx(7.0, abs=1e-6)
    assert rdata.crossing(time, up, VDD / 2, 0.0, rising=False) is None
    time, down = ramp(2.0, 12.0, VDD, 0.0)
    assert rdata.crossing(time, down, VDD / 2, 0.0, rising=False) == pytest.approx(7.0, abs=1e-6)


def test_access_time_known_edge():
    # a read at 10 ns whose bit 3 rises between 13 and 15 ns: crossing at 14 ns, access 4 ns
    time, bit3 = ramp(13.0, 15.0, 0.0, VDD)
    errors, reads, access = rdata.judge([("R", 10.0, 5, 0x0008)], time, word(time, {3: bit3}), VDD)
    assert (errors, reads) == (0, 1)
    assert access == [pytest.approx(4.0, abs=1e-6)]


def test_worst_access_in_both_orders():
    time, early = ramp(12.0, 14.0, 0.0, VDD)
    _, late = ramp(15.0, 17.0, 0.0, VDD)
    for first, second in ((early, late), (late, early)):
        _, _, access = rdata.judge([("R", 10.0, 0, 0x0003)], time, word(time, {0: first, 1: second}), VDD)
        assert max(access) == pytest.approx(6.0, abs=1e-6)
        assert min(access) == pytest.approx(3.0, abs=1e-6)


def test_wrong_and_undecided_bits_are_errors():
    time, up = ramp(12.0, 14.0, 0.0, VDD)
    half = [VDD / 2] * len(time)
    # bit 0 expected high but stays low, bit 1 rises as expected, bit 2 undecided
    errors, _, _ = rdata.judge([("R", 10.0, 0, 0x0007)], time, word(time, {1: up, 2: half}), VDD)
    assert errors == 2


def test_undefined_word_is_not_judged():
    time, _ = ramp(12.0, 14.0, 0.0, VDD)
    errors, reads, _ = rdata.judge([("R", 10.0, 5, None)], time, word(time, {}), VDD)
    assert (errors, reads) == (0, 0)


def test_garbled_and_unfinished_logs_fail():
    with pytest.raises(rdata.MeasureError):
        rdata.read_log(CASES / "rdata_log_garbled.txt")
    with pytest.raises(rdata.MeasureError):
        rdata.read_log(CASES / "rdata_log_unfinished.txt")
    with pytest.raises(OSError):
        rdata.read_log(CASES / "no_such_log.txt")


def test_table_needs_every_bit(tmp_path):
    table = tmp_path / "rdata.txt"
    table.write_text("time v(rdata0) v(rdata1)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(rdata.MeasureError):
        rdata.read_table(table)
    names = " ".join(f"v(rdata{bit})" for bit in range(16))
    table.write_text(f"time {names}\n0 " + "0 " * 16 + "\n1e-9 0 0\n")
    with pytest.raises(rdata.MeasureError):
        rdata.read_table(table)
