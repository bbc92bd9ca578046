"""Retention of a gain cell from its block-run parameters."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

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
        if any(not math.isfinite(v) for v in self.values):
            raise ModelError("a curve value is not a number")

    def __call__(self, level):
        return float(numpy.interp(level, self.levels, self.values))

    def mean(self, low, high):
        """Average over a level interval, for a charge step across it."""
        if high < low:
            low, high = high, low
        if high - low < 1e-6:
            return self(low)
        grid = numpy.linspace(low, high, 41)
        return float(numpy.trapezoid(numpy.interp(grid, self.levels, self.values), grid) / (high - low))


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

    def __post_init__(self):
        if not (len(self.levels) == len(self.current_hot) == len(self.current_cool)):
            raise ModelError("leakage needs one current a level at each temperature")
        if self.temp_hot == self.temp_cool:
            raise ModelError("leakage needs two different temperatures")

    def activation_ev(self, index):
        ratio = abs(self.current_hot[index]) / abs(self.current_cool[index])
        inverse = 1 / (self.temp_cool + KELVIN) - 1 / (self.temp_hot + KELVIN)
        return BOLTZMANN / ELECTRON * math.log(ratio) / inverse

    def curve(self, temp):
        """Signed current against level at TEMP, as (levels, currents)."""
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
        return levels, currents

    def at(self, level, temp):
        levels, currents = self.curve(temp)
        magnitude = math.exp(numpy.interp(level, levels, [math.log(abs(c)) for c in currents]))
        return math.copysign(magnitude, numpy.interp(level, levels, currents))


# leakage against the write device's threshold offset

@dataclass
class Law:
    """Leakage against the write device's |Vt| offset (V, positive for a larger |Vt|).

    ln|I| is interpolated between the block-run points and carried on at the end slopes beyond
    them. SCALE is the current over the current at zero offset.
    """
    offsets: list
    currents: list

    def __post_init__(self):
        if len(self.offsets) < 3 or len(self.offsets) != len(self.currents):
            raise ModelError("a leakage law needs at least three offsets, one current each")
        if any(b <= a for a, b in zip(self.offsets, self.offsets[1:])):
            raise ModelError("law offsets must rise")
        if not self.offsets[0] < 0 < self.offsets[-1]:
            raise ModelError("law offsets must span both signs")
        currents = numpy.asarray(self.currents, dtype=float)
        if not numpy.all(numpy.isfinite(currents)) or numpy.any(currents == 0):
            raise ModelError("a law current is zero or not a number")
        if numpy.any(numpy.sign(currents) != numpy.sign(currents[0])):
            raise ModelError("law currents change sign")
        self.logs = numpy.log(numpy.abs(currents))
        self.base = float(numpy.interp(0.0, self.offsets, self.logs))

    def log_scale(self, offset):
        offsets = numpy.asarray(self.offsets, dtype=float)
        offset = numpy.asarray(offset, dtype=float)
        inside = numpy.interp(offset, offsets, self.logs)
        low = (self.logs[1] - self.logs[0]) / (offsets[1] - offsets[0])
        high = (self.logs[-1] - self.logs[-2]) / (offsets[-1] - offsets[-2])
        value = numpy.where(offset < offsets[0], self.logs[0] + low * (offset - offsets[0]),
                            numpy.where(offset > offsets[-1], self.logs[-1] + high * (offset - offsets[-1]), inside))
        return value - self.base

    def scale(self, offset):
        return numpy.exp(self.log_scale(offset))

    def spread(self, sigma, count, seed):
        """Standard deviation of ln I over COUNT normal offsets of SIGMA."""
        offsets = numpy.random.default_rng(seed).normal(0.0, sigma, count)
        return float(numpy.std(self.log_scale(offsets), ddof=1))


def fixture_miss(exact, law, offset):
    """Relative miss of LAW's retention ratio at OFFSET against the EXACT law's."""
    return abs(float(exact.scale(offset) / law.scale(offset)) - 1)


def read_fixture(path):
    """Offsets (V) and currents (A) of a fixture table: a comment line, a header, then one row an offset."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    if len(lines) < 2 or not lines[0] or lines[0][0] != "#":
        raise ModelError(f"{path}: no line naming the run that made it")
    if lines[1] != ["offset_mv", "shifted_fa", "nudged_fa"]:
        raise ModelError(f"{path}: unexpected header {' '.join(lines[1])!r}")
    offsets, shifted, nudged = [], [], []
    for number, fields in enumerate(lines[2:], 3):
        try:
            offset, one, other = (float(field) for field in fields)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: unreadable row {' '.join(fields)!r}") from error
        offsets.append(offset / 1000)
        shifted.append(one * 1e-15)
        nudged.append(other * 1e-15)
    return Law(offsets, shifted), Law(offsets, nudged)


# worse of the two values

def worst(zero, one):
    """The shorter retention of the two data values, with its name; None counts as never failing."""
    candidates = [(t, name) for t, name in [(zero, "0"), (one, "1")] if t is not None]
    if not candidates:
        raise ModelError("neither value ever reaches the trip point")
    return min(candidates)


# written level from the write's charge balance

@dataclass
class Write:
    swing: float          # BD_C's real drop at the well's return, V
    ratio_well: float     # C(DN, BD_C) / C_DN over that drop
    injected: float       # charge into DN at the WWL rise, C
    capacitance: float    # C_DN across the injection step, F
    start: float          # level on DN while WWL is low, the bitline's level, V
    ratio_bitline: float = 0.0  # C(DN, WBL) / C_DN
    bitline_step: float = 0.0   # WBL's move to the level opposite the data for the hold, V

    def level(self):
        return self.start + self.injected / self.capacitance - self.ratio_well * self.swing

    def hold_start(self):
        return self.level() + self.ratio_bitline * self.bitline_step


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
    # delvto = sw_mm_vth0 * mismatch_factor * AGAUSS / sqrt(l w mult), with mismatch_factor = 1
    return coefficient / math.sqrt(width_um * length_um)


def percentile(values, fraction):
    """Nearest-rank percentile of VALUES at FRACTION (0 to 1)."""
    if len(values) == 0:
        raise ModelError("empty population")
    ordered = numpy.sort(numpy.asarray(values, dtype=float))
    rank = max(1, math.ceil(fraction * len(ordered)))
    return float(ordered[rank - 1])


@dataclass
class Cell:
    capacitance: object      # Curve of C_DN against level, F
    leakage: object          # Curve of signed current against level, A, at the hold temperature
    written: float
    trip: float


def hold_time(cell, written, trip, scale=1.0, step=1e-3):
    """Retention of CELL from WRITTEN to TRIP, its leakage scaled by SCALE; arrays allowed.

    The integral of C/I is taken once on a fine grid over the whole level range, so each cell of a
    population costs two interpolations. Beyond a level where the current stops driving the node
    toward the trip point, the integral is infinite.
    """
    written, trip, scale = (numpy.asarray(x, dtype=float) for x in (written, trip, scale))
    low = min(float(numpy.min(written)), float(numpy.min(trip)))
    high = max(float(numpy.max(written)), float(numpy.max(trip)))
    grid = numpy.arange(low - step, high + 2 * step, step)
    middle = 0.5 * (grid[1:] + grid[:-1])
    current = numpy.array([cell.leakage(v) for v in middle])
    capacitance = numpy.array([cell.capacitance(v) for v in middle])
    direction = numpy.sign(numpy.mean(trip - written)) or 1.0
    flow = current * direction
    with numpy.errstate(divide="ignore"):
        piece = numpy.where(flow > 0, capacitance * step / numpy.where(flow > 0, flow, 1.0), numpy.inf)
    # cumulative from the bottom for a rising node, from the top for a falling one
    if direction > 0:
        integral = numpy.concatenate([[0.0], numpy.cumsum(piece)])
    else:
        integral = numpy.concatenate([numpy.cumsum(piece[::-1])[::-1], [0.0]])
    index_start = numpy.clip(numpy.rint((written - grid[0]) / step).astype(int), 0, len(grid) - 1)
    index_stop = numpy.clip(numpy.rint((trip - grid[0]) / step).astype(int), 0, len(grid) - 1)
    with numpy.errstate(invalid="ignore"):
        seconds = numpy.abs(integral[index_stop] - integral[index_start]) / scale
    blocked = ~numpy.isfinite(integral[index_stop]) | ~numpy.isfinite(integral[index_start])
    past = (trip - written) * direction < 0
    seconds = numpy.where(blocked, numpy.inf, numpy.where(past, 0.0, seconds))
    return seconds


def population(cell, law, level_per_v, trip_per_v, sigma_write, sigma_read, temp, count, seed, trips=None,
               sigma_latch=0.0):
    """Retention of COUNT cells with drawn threshold offsets and kT/C on the written level.

    A write-device offset dVt (|Vt| up) scales leakage by LAW.scale(dVt) and moves the written level
    by level_per_v dVt. A read-device offset moves the trip point by trip_per_v dVt, and the latch's
    offset, already referred to the storage node, moves it by its own value. Cell k is held to
    TRIPS[k mod len(TRIPS)], one trip a column, or to the cell's own trip without TRIPS.
    """
    generator = numpy.random.default_rng(seed)
    noise = math.sqrt(BOLTZMANN * (temp + KELVIN) / cell.capacitance(cell.written))
    write_offset = generator.normal(0.0, sigma_write, count)
    read_offset = generator.normal(0.0, sigma_read, count)
    written = cell.written + level_per_v * write_offset + generator.normal(0.0, noise, count)
    if trips is None:
        base = numpy.full(count, cell.trip)
    else:
        trips = numpy.asarray(trips, dtype=float)
        if trips.size == 0 or not numpy.all(numpy.isfinite(trips)):
            raise ModelError("the population needs one finite trip a column")
        base = numpy.resize(trips, count)
    trip = base + trip_per_v * read_offset
    if sigma_latch > 0:
        trip = trip + generator.normal(0.0, sigma_latch, count)
    scale = law.scale(write_offset)
    return hold_time(cell, written, trip, scale), written, noise


# read path's spread, referred to the storage node

def pair_sigma(coefficient, width_um, length_um):
    """Threshold difference of a matched pair: two devices, each of threshold_sigma."""
    return math.sqrt(2.0) * threshold_sigma(coefficient, width_um, length_um)


def log_slope(levels, currents, at):
    """d ln|I| / dV at AT, from the two sweep points either side of it."""
    levels = numpy.asarray(levels, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if len(levels) < 2 or len(levels) != len(currents) or numpy.any(numpy.diff(levels) <= 0):
        raise ModelError("a slope needs rising levels, one current each")
    if not levels[0] <= at <= levels[-1]:
        raise ModelError(f"{at:.4g} V lies outside the sweep")
    if not numpy.all(numpy.isfinite(currents)) or numpy.any(currents == 0):
        raise ModelError("a sweep current is zero or not a number")
    index = min(max(int(numpy.searchsorted(levels, at)), 1), len(levels) - 1)
    logs = numpy.log(numpy.abs(currents))
    return float((logs[index] - logs[index - 1]) / (levels[index] - levels[index - 1]))


def bitline_to_storage(sigma_bitline, reference, slope):
    """A bitline offset as a storage-level offset, where the bitline at the latch is REFERENCE.

    The bitline charges from ground in proportion to the read current, so a relative change of
    the current of sigma_bitline / REFERENCE moves the read's decision. SLOPE is d ln I / dV of
    the read device at the trip.
    """
    if reference <= 0 or not math.isfinite(slope) or slope == 0:
        raise ModelError("the bitline offset needs a positive reference and a read current that moves")
    return sigma_bitline / (reference * abs(slope))


def level_slope(minus, plus, shift):
    """Written level against the write device's |Vt|, from shifts of -SHIFT and +SHIFT."""
    if not shift > 0 or not (math.isfinite(minus) and math.isfinite(plus)):
        raise ModelError("a level slope needs a positive shift and two finite levels")
    return (plus - minus) / (2 * shift)


def array_worst(times, cells=256):
    """Shortest retention of each array of CELLS consecutive cells; a remainder is left out."""
    times = numpy.asarray(times, dtype=float)
    arrays = len(times) // cells
    if arrays == 0:
        raise ModelError(f"{len(times)} cells do not fill one array of {cells}")
    return times[:arrays * cells].reshape(arrays, cells).min(axis=1)


def log_spread(values):
    """Sample standard deviation of ln|VALUES|."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)) or numpy.any(values == 0):
        raise ModelError("a spread needs two or more finite, non-zero currents")
    if numpy.any(numpy.sign(values) != numpy.sign(values[0])):
        raise ModelError("the currents change sign")
    return float(numpy.std(numpy.log(numpy.abs(values)), ddof=1))
