"""Retention of a gain cell from its block-run parameters."""
import math
import random
import re
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15


class ModelError(Exception):
    pass


# curves against the storage level

@dataclass
class Curve:
    levels: list
    values: list

    def __post_init__(self):
        if len(self.levels) < 2 or len(self.levels) != len(self.values):
            raise ModelError("a curve needs at least two levels, one value each")
        if any(b <= a for a, b in zip(self.levels, self.levels[1:])):
            raise ModelError("curve levels must rise")

    def __call__(self, level):
        levels, values = self.levels, self.values
        if level <= levels[0]:
            return values[0]
        if level >= levels[-1]:
            return values[-1]
        for index in range(1, len(levels)):
            if level <= levels[index]:
                v0, v1 = levels[index - 1], levels[index]
                return values[index - 1] + (values[index] - values[index - 1]) * (level - v0) / (v1 - v0)
        return values[-1]


@dataclass
class Leakage:
    """Current into the storage node against level, at two temperatures, Arrhenius in between.

    Currents are signed (positive raises the node). Each level is fitted as
    I(T) = I(T1) exp(-Ea/k (1/T - 1/T1)), interpolated linearly in ln|I| against level.
    """
    levels: list
    current_hot: list
    current_cool: list
    temp_hot: float
    temp_cool: float

    def activation_ev(self, index):
        ratio = abs(self.current_hot[index]) / abs(self.current_cool[index])
        inverse = 1 / (self.temp_cool + KELVIN) - 1 / (self.temp_hot + KELVIN)
        return BOLTZMANN / ELECTRON * math.log(ratio) / inverse

    def at(self, level, temp):
        # A level where the node sits at its bitline's potential carries no current, and ln|I|
        # has no value there, so such levels are left out of the fit.
        levels, currents = [], []
        for index, hot in enumerate(self.current_hot):
            if hot == 0 or self.current_cool[index] == 0:
                continue
            energy = self.activation_ev(index) * ELECTRON / BOLTZMANN
            scale = math.exp(-energy * (1 / (temp + KELVIN) - 1 / (self.temp_hot + KELVIN)))
            levels.append(self.levels[index])
            currents.append(hot * scale)
        if len(levels) < 2:
            raise ModelError("fewer than two levels with leakage")
        log_curve = Curve(levels, [math.log(abs(c)) for c in currents])
        sign = Curve(levels, currents)(level)
        return math.copysign(math.exp(log_curve(level)), sign)


# retention integral

def retention_seconds(capacitance, current, start, trip, steps=400):
    """Integral of C(V) dV / I(V) from START to TRIP; None if the node never gets there."""
    if start == trip:
        return 0.0
    direction = 1 if trip > start else -1
    total = 0.0
    step = (trip - start) / steps
    for k in range(steps):
        level = start + (k + 0.5) * step
        flow = current(level) * direction
        if flow <= 0:
            return None
        total += capacitance(level) * abs(step) / flow
    return total


def worst(zero, one):
    """The shorter retention of the two data values, with its name; None counts as never failing."""
    candidates = [(t, name) for t, name in [(zero, "0"), (one, "1")] if t is not None]
    if not candidates:
        raise ModelError("neither value ever reaches the trip point")
    return min(candidates)


# written level from the write's charge balance

@dataclass
class Write:
    swing: float          # VBB_real - VDD, V
    ratio_well: float     # C(DN, BD_C) / C_DN
    injected: float       # charge into DN at the WWL rise, C
    capacitance: float    # C_DN at the written level, F
    start: float          # level on DN before the WWL rise, V

    def level(self):
        return self.start + self.injected / self.capacitance - self.ratio_well * self.swing


# population

def kit_mismatch(pdk_root, device="pfet_g5v0d10v5"):
    """sw_mm_vth0 of the device (V um), the kit's threshold mismatch coefficient."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not found:
        raise ModelError(f"no sw_mm_vth0 for {device} in {path}")
    return float(found.group(1))


def threshold_sigma(coefficient, width_um, length_um):
    return coefficient / math.sqrt(width_um * length_um)


def percentile(values, fraction):
    """Nearest-rank percentile of VALUES at FRACTION (0 to 1)."""
    if not values:
        raise ModelError("empty population")
    ordered = sorted(values)
    rank = max(1, math.ceil(fraction * len(ordered)))
    return ordered[rank - 1]


@dataclass
class Cell:
    capacitance: object      # Curve of C_DN against level, F
    leakage: object          # callable level -> current, A, at the hold temperature
    written: float
    trip: float


def population(cell, slope_per_v, level_per_v, trip_per_v, sigma_write, sigma_read, temp, count, seed):
    """Retention of COUNT cells with drawn threshold offsets and kT/C on the written level.

    A write-device offset dVt scales leakage by exp(slope dVt) and moves the written level by
    level_per_v dVt; a read-device offset moves the trip point by trip_per_v dVt.
    """
    generator = random.Random(seed)
    noise = math.sqrt(BOLTZMANN * (temp + KELVIN) / cell.capacitance(cell.written))
    times = []
    for _ in range(count):
        write_offset = generator.gauss(0, sigma_write)
        read_offset = generator.gauss(0, sigma_read)
        scale = math.exp(slope_per_v * write_offset)
        written = cell.written + level_per_v * write_offset + generator.gauss(0, noise)
        trip = cell.trip + trip_per_v * read_offset
        seconds = retention_seconds(cell.capacitance, lambda v: scale * cell.leakage(v), written, trip, steps=60)
        times.append(math.inf if seconds is None else seconds)
    return times, noise
