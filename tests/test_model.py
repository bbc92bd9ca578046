import math

import pytest

from model.retention import (Curve, Leakage, ModelError, Write, kit_mismatch, percentile, retention_seconds,
                             threshold_sigma, worst)


def flat(value):
    return Curve([-1.0, 3.0], [value, value])


def test_constant_leak_into_fixed_capacitor():
    # 3 fF from 0 V up to 0.6 V at 10 pA is 180 us
    seconds = retention_seconds(flat(3e-15), lambda v: 10e-12, 0.0, 0.6)
    assert seconds == pytest.approx(180e-6, rel=1e-6)


def test_falling_one_needs_negative_current():
    assert retention_seconds(flat(3e-15), lambda v: -10e-12, 1.5, 0.9) == pytest.approx(180e-6, rel=1e-6)
    assert retention_seconds(flat(3e-15), lambda v: 10e-12, 1.5, 0.9) is None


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
