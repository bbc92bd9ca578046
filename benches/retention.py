#!/usr/bin/env python3
"""Retention of the core: the read trip point from real reads, then a quiet hold of each data value."""
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

from gen_core import EDGE, STANDBY, START, Controls  # noqa: E402
from gen_harness import bus, core, interface  # noqa: E402

BITS = range(16)
ROWS = range(16)
TARGET_ROW = 15

# trip search, ns after t = 0
CLEAR_EDGE = START
LEVEL_EDGE = START + 20
# The level write's well is back and settled 10 ns after its return, which is where the read starts.
READ_EDGE = LEVEL_EDGE + 25
TRIP_END = READ_EDGE + 15
# each later round's level write and read, in the same transient after a pause
ROUND_NS = 40
# The coarse round and at most eight more; the search stops once every column's pair is closed.
TRIP_ROUNDS = 9
TRIP_TOLERANCE_V = 0.005
# The latches fire at their own thresholds on the sample difference, 0 to 45 mV at tt sample 1.
# A column aims at LATCH_CENTRE_V, and then steps by LATCH_SPREAD_V, doubled at every step,
# until its data changes.
LATCH_CENTRE_V = 0.020
LATCH_SPREAD_V = 0.020
# Breakpoints every GRID_PS over the latch's firing and regeneration, in every round after the
# coarse one. With the 0.5 ns ceiling alone the steps there were about 100 ps, and the latch's
# decision moved by up to 40 mV of sample difference and stopped being monotonic in the level.
GRID_PS = 20
GRID_FROM = 5.4
GRID_TO = 6.6
# Below this fraction of VDD a level is written through the driver's NMOS, with its VSS pin
# raised. At VDD/2 the NMOS path fell short at fs_cold (the stored level stopped near 615 mV),
# and the PMOS path leaves storage levels of 320 to 430 mV unwritten at ss_cold and sf_cold.
LOW_PATH = 0.45
# A held cell's own read device moves its trip from its column's, which the trip search measures
# on row 15 alone. Over every word of four arrays (tt and ss_cold, 960 cells) the largest move was
# 148.7 mV, 3.8 times its standard deviation (make retention-words, doc/retention.rst).
READ_MARGIN_V = 0.150
SUPPLY_BACK_NS = 22
TRIP_STEP = "0.5n"
CLOCK_NS = 5.0

# holds
HOLD_EDGE = START
# the '1' hold's word line pulses, one row after another under one raised well
PULSE_NS = 10
HOLD_BOUND = 50e-3
HOLD_STEPS = 1000
# kept with the well in each hold's table, so that the last write's edges can be read back
WRITE_LINE = f"v(xcore.wwl{TARGET_ROW})"
WELL_BACK_V = 0.02

GMIN = 1e-15
GMIN_HALF = 5e-16

ERRORS = re.compile(r"error|aborted|timestep too small|singular|no such|not available|failed|cannot|can't find",
                    re.IGNORECASE)


class MeasureError(Exception):
    pass


# reading ngspice output

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable sample {' '.join(fields)!r}") from error
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name} among {', '.join(table)}")


def check_log(lines, what):
    bad = [line for line in lines if ERRORS.search(line)]
    if bad:
        raise MeasureError(f"ngspice failed in {what}: " + " | ".join(bad[:5]))


# waveforms

def value_at(times, values, at):
    if not times or at < times[0] or at > times[-1]:
        raise MeasureError(f"no sample at {at:.4g} s")
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v1 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


def first_crossing(times, values, level, rising, after=0.0):
    """First time after AFTER at which the waveform reaches LEVEL in the given direction."""
    def beyond(value):
        return value >= level if rising else value <= level

    start = value_at(times, values, after)
    if beyond(start):
        return after
    previous_t, previous_v = after, start
    for t, v in zip(times, values):
        if t <= after:
            continue
        if beyond(v):
            return previous_t + (t - previous_t) * (level - previous_v) / (v - previous_v)
        previous_t, previous_v = t, v
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s")


# trip point

@dataclass
class Reading:
    wbl: float         # bench level on the write bitline
    level: float       # storage node just before the read
    bit: object        # 0, 1, or None when the output was not at a rail
    diff: float = 0.0  # bitline sample less reference sample as the latch fires


def classify(dout, vdd):
    if dout < 0.2 * vdd:
        return 0
    if dout > 0.8 * vdd:
        return 1
    return None


def coarse_levels(vdd, count=16):
    return [vdd * k / (count - 1) for k in range(count)]


def trip_limits(readings):
    """Lowest level at which a rising '0' may read as '1', and highest at which a falling '1' may read as '0'.

    A level that read '0' bounds the '1' from below, one that read '1' bounds the '0' from above, and
    an undecided read counts both ways, so reads that disagree over a band of levels widen the result
    to the whole band.
    """
    zeros = [r.level for r in readings if r.bit in (0, None)]
    ones = [r.level for r in readings if r.bit in (1, None)]
    if not zeros or not ones:
        raise MeasureError("every read gave the same data, so the trip point lies outside the levels written")
    zero_top, one_bottom = max(zeros), min(ones)
    return min(zero_top, one_bottom), max(zero_top, one_bottom)


def check_polarity(readings):
    ordered = sorted(readings, key=lambda r: r.level)
    if ordered[0].bit != 0 or ordered[-1].bit != 1:
        raise MeasureError(f"the lowest level read {ordered[0].bit} and the highest {ordered[-1].bit}, "
                           "not 0 and 1")


def line_through(first, second):
    """Slope of the sample difference against the bitline level, through two readings."""
    if first.wbl == second.wbl:
        return 0.0
    return (second.diff - first.diff) / (second.wbl - first.wbl)


def coarse_estimate(readings):
    """Middle of the coarse round's step where the data changes, and the difference's slope across it.

    Each latch fires at its own threshold, so two neighbouring columns' differences may not fall
    across the step, and the slope is then taken over the next wider pair of levels.
    """
    ordered = sorted(readings, key=lambda r: r.wbl)
    for index, (below, above) in enumerate(zip(ordered, ordered[1:])):
        if below.bit == 0 and above.bit == 1:
            for reach in range(3):
                low, high = index - reach, index + 1 + reach
                if low < 0 or high >= len(ordered):
                    break
                slope = line_through(ordered[low], ordered[high])
                if slope < 0.0:
                    return 0.5 * (below.wbl + above.wbl), slope
            raise MeasureError(f"the sample difference does not fall with the level about "
                               f"{1000 * below.wbl:.0f} to {1000 * above.wbl:.0f} mV")
    raise MeasureError("the coarse round's data never changes from '0' to '1' between neighbouring levels")


def search_trip(read_word, vdd, rounds=None):
    """Each column's trip point: a coarse round across the columns, then a secant search in every column.

    READ_WORD(bitline levels, one a column) gives one Reading a column. The sample difference as the
    latch fires is continuous in the stored level, and each latch fires at its own threshold on it.
    Every column first reads at the middle of the coarse round's change, and then where the secant
    of its difference reaches LATCH_CENTRE_V. Until its data changes, it aims at LATCH_CENTRE_V or
    at LATCH_SPREAD_V of difference past its last read, doubled at every step, whichever is further
    on. Once its reads bound the trip, it bisects between its highest '0' and its lowest '1'. A
    column stops once that pair is within TRIP_TOLERANCE_V, or when its reads disagree over a band of
    levels. Returns each column's trip_limits and every reading, by column.
    """
    rounds = TRIP_ROUNDS if rounds is None else rounds

    # coarse round
    coarse = read_word(coarse_levels(vdd))
    check_polarity(coarse)
    history = [[reading] for reading in coarse]
    guess, common_slope = coarse_estimate(coarse)
    levels = [guess] * len(history)

    for _ in range(rounds - 1):
        for past, reading in zip(history, read_word(levels)):
            past.append(reading)

        levels, open_columns = [], 0
        for past in history:
            near = past[1:]
            zeros = [r for r in near if r.bit in (0, None)]
            ones = [r for r in near if r.bit in (1, None)]
            if zeros and ones:
                top_zero = max(zeros, key=lambda r: r.wbl)
                bottom_one = min(ones, key=lambda r: r.wbl)
                levels.append(0.5 * (top_zero.wbl + bottom_one.wbl))
                # a closed pair, or reads that disagree over a band
                if bottom_one.wbl - top_zero.wbl > TRIP_TOLERANCE_V:
                    open_columns += 1
                continue

            # every read so far gave one value: aim past the last toward the other
            last = near[-1]
            # The difference flattens where the read device is nearly off, and a flat secant would
            # throw the next read far past the trip, so the steeper of the two slopes is taken.
            slope = min(line_through(near[-2], near[-1]), common_slope) if len(near) > 1 else common_slope
            upward = bool(zeros)
            if len(near) == 1:
                target = LATCH_CENTRE_V
            elif upward:
                target = min(LATCH_CENTRE_V, last.diff - LATCH_SPREAD_V * 2 ** (len(near) - 2))
            else:
                target = max(LATCH_CENTRE_V, last.diff + LATCH_SPREAD_V * 2 ** (len(near) - 2))
            level = last.wbl + (target - last.diff) / slope
            if upward:
                level = max(level, last.wbl + TRIP_TOLERANCE_V)
            else:
                level = min(level, last.wbl - TRIP_TOLERANCE_V)
            levels.append(min(max(level, 0.0), vdd))
            open_columns += 1
        if not open_columns:
            break

    # The coarse round's neighbours sit at other levels, which moves a column's difference at one
    # level by up to 45 mV, so only the later reads bound the trip.
    limits = []
    for bit, past in enumerate(history):
        try:
            limits.append(trip_limits(past[1:]))
        except MeasureError as error:
            raise MeasureError(f"column {bit}: {error}") from error
    return limits, history


# holds

@dataclass
class Hold:
    seconds: float
    crossed: bool  # False: no node crossed, and SECONDS is only a lower bound


def worst_of(*holds):
    crossed = [h.seconds for h in holds if h.crossed]
    bounds = [h.seconds for h in holds if not h.crossed]
    if crossed and min(crossed) <= min(bounds, default=float("inf")):
        return Hold(min(crossed), True)
    return Hold(min(bounds), False)


def hold_time(times, observer, well, supply, limit, rising, well_after):
    """Time from the well's return to the first crossing of LIMIT, or the length of the hold as a bound."""
    back = first_crossing(times, well, value_at(times, supply, well_after) + WELL_BACK_V, False, well_after)
    try:
        return Hold(first_crossing(times, observer, limit, rising, back) - back, True), back
    except MeasureError:
        return Hold(times[-1] - back, False), back


# decks

@dataclass
class Corner:
    name: str
    vdd: float
    logic_ns: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            env = os.environ
            return cls(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_LOGIC_NS"]),
                       Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]))
        except (KeyError, ValueError) as error:
            raise MeasureError(f"signoff environment incomplete: {error}") from error


def ramp_ns():
    found = re.search(r"t_ramp\s*=\s*([\d.]+)n", (HERE / "rails.inc").read_text())
    if not found:
        raise MeasureError("benches/rails.inc gives no t_ramp in ns")
    return float(found.group(1))


def pwl_points(controls, name, corner):
    """Numeric PWL of a control: standby after the ramp, then each change at its time plus logic_ns."""
    points = [(0.0, 0.0), (ramp_ns(), STANDBY.get(name, 0) * corner.vdd)]
    for at, old, new in controls.changes(name):
        time = at + corner.logic_ns
        points += [(time, old * corner.vdd), (time + EDGE, new * corner.vdd)]
    return points


def pwl_text(points):
    return " ".join(f"{t:g}n {v:.6g}" for t, v in points)


def pwl_vector(points):
    return "[ " + " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points) + " ]"


def controls_sources(controls, names, corner):
    return [f"v_{name} ca_{name} 0 pwl({pwl_text(pwl_points(controls, name, corner))})" for name in names]


def logical_lines(text):
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def check_lengths(text):
    # With a .param defined, ngspice garbles a logical line of over about 1,000 characters.
    for group in logical_lines(text):
        if sum(len(line) + 1 for line in group) > 900:
            raise MeasureError(f"deck line too long: {group[0][:60]}")
    return text


def bench_core(core_text):
    """The core with each write driver's supply pins brought out as ports (wdv0 to wdv15, wds0 to wds15)."""
    lines, moved = [], 0
    for group in logical_lines(core_text):
        words = group[0].split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            lines += [group[0].replace("dahwell_core", "retention_core"), *group[1:], f"+ {bus('wdv')}",
                      f"+ {bus('wds')}"]
        elif first == ".ends":
            lines.append(".ends retention_core")
        elif first.startswith("xwd"):
            # ports WS DATA WBL VDD VSS
            bit = int(first[3:])
            if len(words) != 7 or words[4].lower() != "vdd" or words[5].lower() != "vss":
                raise MeasureError(f"write driver {words[0]} has no VDD and VSS pins where expected")
            lines.append(" ".join(words[:4] + [f"wdv{bit}", f"wds{bit}"] + words[6:]))
            moved += 1
        else:
            lines += group
    if moved != len(BITS):
        raise MeasureError(f"expected 16 write drivers in the core, found {moved}")
    return "\n".join(lines)


def bench_bitcell(netlist_text):
    """The bit cell with its storage node as a port, for the leakage fixture."""
    found = re.search(r"^\.subckt dahwell_bitcell (.*?)$(.*?)^\.ends", netlist_text, re.MULTILINE | re.DOTALL)
    if not found or not re.search(r"\bdn\b", found.group(2)):
        raise MeasureError("the netlist has no dahwell_bitcell with a node dn")
    return f".subckt retention_bitcell {found.group(1).strip()} dn{found.group(2)}.ends retention_bitcell"


def includes(corner, core_file=True):
    lines = [f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{HERE / "rails.inc"}"', f'.include "{HERE / "logic_if.spice"}"',
             f'.include "{HERE / "wire_loads.spice"}"']
    if core_file:
        lines.append(f'.include "{ROOT / "spice" / "dahwell_core.spice"}"')
    return lines + ["", "* The sparse solver takes far longer on the whole array.", ".option klu", ""]


# The array inside the core is the extracted netlist, whose storage nodes are flat nets.
def dn(row, bit):
    return f"v(xcore.xarray.xr{row:02d}c{bit:02d}_dn)"


def trip_controls(row=TARGET_ROW, rounds=TRIP_ROUNDS):
    """Every round of the trip search in one transient: a clear, then a level write and a read each.

    The level writes' data comes from drive_points, one column at a time.
    """
    # Every row takes its '0' in one access, some 40 mV higher than from one-row writes. Those cells
    # clamp RBL only from a threshold above their level, far above VREF, so the trip point hardly moves.
    controls = Controls()
    for each in ROWS:
        controls.write(CLEAR_EDGE, each, 0x0000)

    for offset in round_offsets(rounds):
        controls.write(LEVEL_EDGE + offset, row, 0x0000)
        for name, level, start, stop in [(f"rwl{row}", 1, 0, 10), ("rs_en", 1, 0, 10), ("sae_en", 1, 0, 5),
                                         ("pre", 0, 0, 10), ("sae_clr", 0, 0, 15)]:
            controls.set(name, READ_EDGE + offset + start, level)
            controls.set(name, READ_EDGE + offset + stop, 1 - level)
    return controls


def round_offsets(rounds):
    return [ROUND_NS * k for k in range(rounds)]


def drive_points(levels, corner):
    """A write driver's VDD pin, VSS pin and data for a round's level write at each of LEVELS.

    A high level is written as a '1' with the VDD pin lowered to it, so the driver's second inverter
    puts its own supply on WBL through the transmission gate. That PMOS cannot pass a level near its
    threshold within the write at the slow corners, so a low level is written as a '0' with the VSS
    pin raised to it, through the NMOS. Both pins come back once ws has fallen, so that the standby
    pull-down grounds WBL again before the read.
    """
    start = [(0.0, 0.0), (ramp_ns(), corner.vdd)]
    high, low, data = list(start), [(0.0, 0.0)], [(0.0, 0.0)]
    for offset, level in zip(round_offsets(len(levels)), levels):
        on = LEVEL_EDGE + offset + corner.logic_ns
        off = on + SUPPLY_BACK_NS
        if level < LOW_PATH * corner.vdd:
            low += [(on, 0.0), (on + EDGE, level), (off, level), (off + EDGE, 0.0)]
            bit = 0.0
        else:
            high += [(on, corner.vdd), (on + EDGE, level), (off, level), (off + EDGE, corner.vdd)]
            bit = corner.vdd
        data += [(on, data[-1][1]), (on + EDGE, bit)]
    return high, low, data


def clock_points(corner, reads=()):
    """The phase clock's P1 pulse of each read, low otherwise.

    Only the latch's clock gate takes the clock, and it passes just the pulse that starts P1, so
    the earlier and later cycles of the real clock would only add time steps.
    """
    # A PWL of a single point slowed every time step by a third.
    points = [(0.0, 0.0), (1.0, 0.0)]
    for edge in reads:
        rise = edge + CLOCK_NS
        points += [(rise, 0.0), (rise + EDGE, corner.vdd), (rise + CLOCK_NS / 2, corner.vdd),
                   (rise + CLOCK_NS / 2 + EDGE, 0.0)]
    return points


def grid_points(read=None):
    """Breakpoints every GRID_PS from GRID_FROM to GRID_TO ns after the READ edge, none without one."""
    points = [(0.0, 0.0), (1.0, 0.0)]
    if read is not None:
        count = int(round((GRID_TO - GRID_FROM) * 1000 / GRID_PS))
        points += [(read + GRID_FROM + k * GRID_PS / 1000, 0.001 * (k % 2)) for k in range(count + 1)]
    return points


def hold_controls(data, one_well=True):
    """Every word written with DATA, then the write bitlines held opposite; also the last row's access edge.

    The '0' goes into all 16 rows in one access. The word lines rising together lift every storage
    node, so each '0' lands some 40 mV higher than from a one-row write (fs_cold, 85 C) and its hold
    can only be shorter. The same lift puts a '1' over 100 mV higher, which would flatter it, so the
    '1' is written one row at a time: the well rises once, the word lines of rows 0 to 14 are pulsed
    in turn, the well returns, and row 15 takes an access of its own (ONE_WELL). Without ONE_WELL
    each row takes a whole access of its own.
    """
    controls = Controls()
    if data == 0:
        for row in ROWS:
            controls.write(HOLD_EDGE, row, data, hold_ws=True)
        for bit in BITS:
            controls.set(f"wdq{bit}", HOLD_EDGE + 20, 1)
        return controls, HOLD_EDGE
    if not one_well:
        for row in ROWS:
            controls.write(HOLD_EDGE + 20 * row, row, data)
        return controls, HOLD_EDGE + 20 * ROWS[-1]
    # Rows 0 to 14 are pulsed under one raised well, ending where their last access would have
    # ended, and row 15 then takes its own access as before, so that its edges are read back at
    # the same times. Pulsed as well, row 15's '1' landed 3 mV higher at fs_cold.
    last = HOLD_EDGE + 20 * ROWS[-1]
    before = last - 20
    first = before - PULSE_NS * (ROWS[-1] - 1)
    controls.write(first, ROWS[0], data, hold_ws=True)
    controls.events["bdc_en"] = [(first, 1)]
    for row in ROWS[1:-1]:
        controls.set(f"wwl{row}", first + PULSE_NS * row + 5, 1)
        controls.set(f"wwl{row}", first + PULSE_NS * row + 10, 0)
    controls.set("bdc_en", before + 15, 0)
    controls.write(last, ROWS[-1], data)
    return controls, last


SIGNALS = ["sae_en", "sae_clr", "rs_en", "pre", "ws", "bdc_en"] + \
    [f"wdq{i}" for i in BITS] + [f"rwl{i}" for i in ROWS] + [f"wwl{i}" for i in ROWS]


def envelope(name, nodes, highest):
    """Control lines that build the running maximum (or minimum) of the nodes, point by point."""
    sign = "+" if highest else "-"
    lines = [f"let {name} = {nodes[0]}"]
    for node in nodes[1:]:
        lines.append(f"let {name} = 0.5*({name} + {node} {sign} abs({name} - {node}))")
    return lines


def deck(corner):
    core_instance = core()
    if not core_instance[-1].endswith(" dahwell_core"):
        raise MeasureError("the bench harness no longer ends its core instance with dahwell_core")
    core_instance[-1] = core_instance[-1].removesuffix(" dahwell_core")
    lines = ["Dahwell retention: read trip point from real reads, then every cell written and held",
             "", *includes(corner, core_file=False),
             bench_core((ROOT / "spice" / "dahwell_core.spice").read_text()), "",
             "* write driver supplies, at VDD and ground outside a trip round's level write",
             "* Sources in series with VDD made every long step of the '1' hold fail to converge.",
             *[f"v_wdv{i} wdv{i} 0 pwl(0 0 {{t_ramp}} {{vdd}})" for i in BITS],
             *[f"v_wds{i} wds{i} 0 pwl(0 0 1 0)" for i in BITS], "",
             "* breakpoints over the latch's firing in the trip rounds, set by each round",
             "v_grid grid 0 pwl(0 0 1 0)", "r_grid grid 0 1k", "",
             "* controls, sequencer timing; each analysis sets its own",
             *controls_sources(hold_controls(0x0000)[0], SIGNALS, corner), "",
             "* 200 MHz phase clock through kit inverters, running only for the trip search's reads",
             "vclk clk_src 0 pwl(0 0 1 0)",
             "xclk1 clk_src vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_2",
             "xclk2 clk_b vss vss vdd vdd clk sky130_fd_sc_hd__inv_4", "",
             "* logic interface and core", *interface("ca_"), *core_instance, f"+ {bus('wdv')}",
             f"+ {bus('wds')} retention_core",
             "", ".control", "set num_threads=1", ".endc", ".end"]
    return check_lengths("\n".join(lines) + "\n")


def control_commands(controls, corner, reads=()):
    """Alter commands that give every control and the clock one analysis's waveforms."""
    commands = [f"alter @v_{name}[pwl] = {pwl_vector(pwl_points(controls, name, corner))}" for name in SIGNALS]
    return commands + [f"alter @vclk[pwl] = {pwl_vector(clock_points(corner, reads))}",
                       f"alter @v_grid[pwl] = {pwl_vector(grid_points())}"]


def supply_commands(corner, rounds=()):
    """Alter commands for the write drivers' pins and data: ROUNDS holds each round's 16 levels, none for standby."""
    commands = []
    for bit in BITS:
        high, low, data = drive_points([levels[bit] for levels in rounds], corner)
        commands += [f"alter @v_wdv{bit}[pwl] = {pwl_vector(high)}", f"alter @v_wds{bit}[pwl] = {pwl_vector(low)}"]
        if rounds:
            commands.append(f"alter @v_wdq{bit}[pwl] = {pwl_vector(data)}")
    return commands


def cell_fixture(title, header_lines, body, gear=True):
    """A deck of copies of the bit cell, whose storage node is a port (retention_bitcell), around BODY.

    The extracted array is flat, so the fixture takes the bit cell from the schematic, whose
    junctions are the drawn ones.
    """
    bitcell = bench_bitcell((ROOT / "spice" / "dahwell_array.spice").read_text())
    lines = [title, "", *header_lines, "", "* bench copy of the bit cell with its storage node brought out",
             bitcell, "", *body, ""]
    if gear:
        lines += ["* Trapezoidal integration rings for ever on a node held by an ideal source, so Gear here.",
                  ".option method=gear", ""]
    return "\n".join(lines + [".control", "set num_threads=1", ".endc", ".end"]) + "\n"


def leak_deck(corner, level):
    header = [f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{HERE / "rails.inc"}"']
    body = ["* storage node held at the written '0', write bitline and well at VDD, word lines idle",
            f"v_dn dn 0 pwl(0 0 {{t_ramp}} {level:.6g})",
            "xcell vdd vss vdd vss vdd dn retention_bitcell"]
    return check_lengths(cell_fixture("Dahwell retention: storage node leakage at the start of the '0' hold",
                                      header, body))


# ngspice in pipe mode, so one parse of the whole array serves several runs

class Session:
    MARK = "@@retention-done"

    def __init__(self, deck_text, name, folder):
        self.name = name
        self.folder = folder
        deck = folder / f"{name}.sp"
        deck.write_text(deck_text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set wr_singlescale", "set wr_vecnames"], "loading")

    def run(self, commands, what):
        self.process.stdin.write("\n".join(commands) + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                self.log.write(f"* {what}: ngspice at {self.cpu():.1f} s of CPU\n")
                self.log.flush()
                check_log(lines, f"{self.name}, {what}")
                return lines
            lines.append(line.rstrip())
        self.log.flush()
        raise MeasureError(f"ngspice ended during {self.name}, {what}: " + " | ".join(lines[-5:]))

    def cpu(self):
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        except (OSError, IndexError, ValueError):
            return float("nan")

    def table(self, vectors, what):
        path = f"{self.name}_{what}.txt"
        self.run([f"wrdata {path} " + " ".join(vectors)], what)
        return read_table(self.folder / path)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        status = self.process.wait()
        self.log.close()
        if status:
            raise MeasureError(f"ngspice {self.name} exited with {status}")


def characterise(session, corner, row=TARGET_ROW, rounds=TRIP_ROUNDS):
    """The trip search on ROW: every round in one transient, which pauses after each round's read."""
    nodes = [dn(row, bit) for bit in BITS]
    outputs = [f"v(rdata{bit})" for bit in BITS]
    samples = [f"v(xcore.xrc{bit}.sample)" for bit in BITS]
    references = [f"v(xcore.xrc{bit}.reference)" for bit in BITS]
    vectors = nodes + outputs + samples + references + ["v(sae)"]
    offsets = round_offsets(rounds)
    reads = [READ_EDGE + offset for offset in offsets]
    done = []

    def read_word(levels):
        if len(done) == rounds:
            raise MeasureError(f"the trip search asked for more than its {rounds} rounds")
        offset = offsets[len(done)]
        what = f"row{row}_round{len(done) + 1}"
        supplies = supply_commands(corner, [[reading.wbl for reading in past] for past in done] + [list(levels)])
        if done:
            supplies.append(f"alter @v_grid[pwl] = {pwl_vector(grid_points(READ_EDGE + offset))}")
            # Only the drivers' pins and data change: every round's other controls were in place from the start.
            commands = supplies + ["delete all"]
        else:
            commands = control_commands(trip_controls(row, rounds), corner, reads) + supplies
            commands += ["delete all", "save " + " ".join(vectors)]
        if len(done) < rounds - 1:
            commands.append(f"stop when time > {(TRIP_END + offset) * 1e-9:.6e}")
        commands.append("resume" if done else f"tran 20p {TRIP_END + offsets[-1]}n 0 {TRIP_STEP}")
        session.run(commands, what)
        table = session.table(vectors, f"trip_{what}")
        times = column(table, "time")
        read_at = (READ_EDGE + offset) * 1e-9
        level_at = read_at + corner.logic_ns * 1e-9
        sample_at = (TRIP_END + offset - 1) * 1e-9
        if times[-1] < sample_at:
            raise MeasureError(f"the trip search stopped at {times[-1]:.4g} s, before the read of {what}")
        try:
            fired = first_crossing(times, column(table, "v(sae)"), 0.5 * corner.vdd, True, read_at)
        except MeasureError:
            fired = sample_at
        if fired >= sample_at:
            raise MeasureError(f"the latch clock did not fire in {what}")
        readings = [Reading(level, value_at(times, column(table, node), level_at),
                            classify(value_at(times, column(table, output), sample_at), corner.vdd),
                            value_at(times, column(table, sample), fired)
                            - value_at(times, column(table, reference), fired))
                    for level, node, output, sample, reference in zip(levels, nodes, outputs, samples, references)]
        done.append(readings)
        return readings

    return search_trip(read_word, corner.vdd, rounds)


def median_trip(columns):
    """The word's median trip point, from each column's trip_limits."""
    middles = sorted(0.5 * (low + high) for low, high in columns)
    if not middles:
        raise MeasureError("no column trips to take a median of")
    half = len(middles) // 2
    return middles[half] if len(middles) % 2 else 0.5 * (middles[half - 1] + middles[half])


def hold_run(session, corner, data, controls, last, limit, median, step, outlive=None):
    """One hold's transient: the write of CONTROLS, then a quiet hold until a node passes its stop.

    LIMIT maps each held storage net to its trip. The hold runs on until every net could have
    reached the word's MEDIAN trip as well, or to 1.02 OUTLIVE seconds after its start when given.
    Returns the table of the running worst distance to the limit, the running level, the well,
    VDD and the last write's word line, with the well's return and the hold's start in seconds.
    """
    # '0' rises toward the zero limit, '1' falls toward the one limit
    rising = data == 0
    nodes = list(limit)
    stop = max(max(limit.values()), median) if rising else min(min(limit.values()), median)
    well_after = (last + 15 + corner.logic_ns) * 1e-9
    start_at = (last + 25 + corner.logic_ns) * 1e-9
    arm = (last + 21 + corner.logic_ns) * 1e-9
    length = start_at + (HOLD_BOUND if outlive is None else 1.02 * outlive)
    # A stop on every node, not a behavioural observer: with 256 nodes in one expression
    # the observer's derivatives doubled the time of every Newton step.
    comparison = "gt" if rising else "lt"
    commands = control_commands(controls, corner) + supply_commands(corner)
    commands += ["delete all", "save " + " ".join(nodes + ["v(xcore.bdc)", "v(vdd)", WRITE_LINE])]
    commands += [f"stop when time > {arm:.6e} when {node} {comparison} {stop:.6g}" for node in nodes]
    commands.append(f"tran 100p {length:.6e} 0 {step:.3e}")
    session.run(commands, f"hold{data}")
    distances = [f"({node} - {limit[node]:.6g})" for node in nodes]
    session.run(envelope("worst", distances, rising), f"hold{data} envelope")
    session.run(envelope("level", nodes, rising), f"hold{data} level")
    table = session.table(["worst", "level", "v(xcore.bdc)", "v(vdd)", WRITE_LINE], f"hold{data}")
    return table, well_after, start_at


def final_levels(session, nodes, data):
    """Every held net's waveform of the last hold, read once and not kept on disk."""
    levels = session.table(nodes, f"hold{data}_nodes")
    (session.folder / f"{session.name}_hold{data}_nodes.txt").unlink()
    return levels


def hold(session, corner, columns, extreme=None):
    """Both holds, each cell judged at its own column's trip point less the read side's margin.

    COLUMNS holds each column's trip_limits. Returns, by data value, the hold at the margin, the hold
    at the column's trip alone, the hold at the word's median trip for every cell, the well's return
    and the worst start level. With a dict EXTREME, also the storage net nearest its limit at each
    hold's end, its start level and its limit.
    """
    nodes = [dn(row, bit) for row in ROWS for bit in BITS]
    median = median_trip(columns)
    results = {}

    for data, rising in [(0, True), (1, False)]:
        limit = {dn(row, bit): columns[bit][data] for row in ROWS for bit in BITS}
        margin = -READ_MARGIN_V if rising else READ_MARGIN_V
        controls, last = hold_controls(0xFFFF * data)
        # The row needs only the shorter hold, so the '1' may stop once it has outlived the '0'.
        outlive = None
        if data == 1 and all(h.crossed for h in results[0][:3]):
            outlive = max(h.seconds for h in results[0][:3])
        table, well_after, start_at = hold_run(session, corner, data, controls, last, limit, median,
                                               HOLD_BOUND / HOLD_STEPS, outlive)
        times, worst = column(table, "time"), column(table, "worst")
        well, supply = column(table, "v(xcore.bdc)"), column(table, "v(vdd)")
        judged, back = hold_time(times, worst, well, supply, margin, rising, well_after)
        alone, _ = hold_time(times, worst, well, supply, 0.0, rising, well_after)
        common, _ = hold_time(times, column(table, "level"), well, supply, median, rising, well_after)
        # A level already past its limit stops the hold before it starts, so the start level is
        # then taken where the hold stopped.
        start_at = min(start_at, times[-1])
        results[data] = (judged, alone, common, back, value_at(times, column(table, "level"), start_at))
        if extreme is not None:
            levels = final_levels(session, nodes, data)
            pick = max if rising else min
            node = pick(nodes, key=lambda name: column(levels, name)[-1] - limit[name])
            extreme[data] = (node, value_at(column(levels, "time"), column(levels, node), start_at),
                             limit[node] + margin)
    return results


@dataclass
class Trip:
    columns: list   # trip_limits of each column
    history: list   # every reading, by column


def measure(corner, extreme=None):
    """Trip search and both holds in one ngspice session, so that they share one parse and one
    mismatch draw: the held cells are judged against read paths of the same draw.

    Returns the limits that judged each hold's worst cell, the trip search and both holds.
    """
    extreme = {} if extreme is None else extreme
    session = Session(deck(corner), "retention", corner.folder)
    columns, history = characterise(session, corner)
    results = hold(session, corner, columns, extreme)
    session.close()
    return (extreme[0][2], extreme[1][2]), Trip(columns, history), results


def leakage(corner, level):
    session = Session(leak_deck(corner, level), "retention_leak", corner.folder)
    currents = []
    settings = [GMIN, GMIN_HALF] if corner.name == "tt" else [GMIN]
    for gmin in settings:
        what = f"gmin{gmin:g}"
        session.run([f"option gmin={gmin:g}", "save i(v_dn)", "tran 1n 1u"], what)
        table = session.table(["i(v_dn)"], what)
        times, current = column(table, "time"), column(table, "i(v_dn)")
        earlier = value_at(times, current, 0.8 * times[-1])
        if abs(current[-1] - earlier) > 0.01 * abs(current[-1]):
            raise MeasureError(f"storage node current still moving at the end of the leakage run ({what})")
        currents.append(current[-1])
    session.close()
    return currents


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spread(words, reference=TARGET_ROW):
    """Each cell's trip (the middle of its limits) less that of the REFERENCE row's cell in its column."""
    middle = {key: 0.5 * (low + high) for key, (low, high) in words.items()}
    rows = sorted({row for row, _ in words})
    bits = sorted({bit for _, bit in words})
    if reference not in rows or len(rows) < 2:
        raise MeasureError(f"the word trips need row {reference} and at least one other row")
    return [middle[(row, bit)] - middle[(reference, bit)] for row in rows if row != reference for bit in bits]


def every_word(corner):
    """Every word's trip points in one session, for the spread of a cell's trip about its column's."""
    session = Session(deck(corner), "retention_words", corner.folder)
    words = {}
    with open(corner.folder / "trip_words.txt", "w") as out:
        out.write("row bit zero_mv one_mv\n")
        for row in ROWS:
            columns, _ = characterise(session, corner, row)
            for bit, (low, high) in enumerate(columns):
                words[(row, bit)] = (low, high)
                out.write(f"{row} {bit} {1000 * low:.2f} {1000 * high:.2f}\n")
            out.flush()
    session.close()
    deviations = spread(words)
    mean = sum(deviations) / len(deviations)
    sd = (sum((d - mean) ** 2 for d in deviations) / (len(deviations) - 1)) ** 0.5
    print(f"word_cells = {len(deviations)}")
    print(f"word_spread_mean_mv = {1000 * mean:.2f}")
    print(f"word_spread_sd_mv = {1000 * sd:.2f}")
    print(f"word_spread_low_mv = {1000 * min(deviations):.2f}")
    print(f"word_spread_high_mv = {1000 * max(deviations):.2f}")
    print(f"word_resolution_mv = {1000 * max(high - low for low, high in words.values()):.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


def main():
    corner = Corner.from_environment()
    arguments = sys.argv[1:]
    if arguments == ["--every-word"]:
        every_word(corner)
        return
    if arguments:
        raise MeasureError(f"unknown arguments {' '.join(arguments)}")

    limits, trip, results = measure(corner)
    for bit, past in enumerate(trip.history):
        reads = ", ".join(f"{1000 * r.level:.1f}:{r.bit}" for r in sorted(past, key=lambda r: r.level))
        print(f"# column {bit} reads (node mV:data): {reads}")
    middles = sorted(0.5 * (low + high) for low, high in trip.columns)

    zero, zero_alone, zero_common, _, zero_start = results[0]
    one, one_alone, one_common, _, one_start = results[1]
    worst = worst_of(zero, one)
    worst_alone = worst_of(zero_alone, one_alone)
    worst_common = worst_of(zero_common, one_common)
    currents = leakage(corner, zero_start)

    print(f"trip_mv = {1000 * median_trip(trip.columns):.1f}")
    print(f"trip_band_mv = {1000 * (middles[-1] - middles[0]):.1f}")
    print(f"trip_resolution_mv = {1000 * max(high - low for low, high in trip.columns):.1f}")
    print(f"read_margin_mv = {1000 * READ_MARGIN_V:.1f}")
    print(f"zero_limit_mv = {1000 * limits[0]:.1f}")
    print(f"one_limit_mv = {1000 * limits[1]:.1f}")
    print(f"zero_start_mv = {1000 * zero_start:.1f}")
    print(f"one_start_mv = {1000 * one_start:.1f}")
    print(f"zero_us = {1e6 * zero.seconds:.1f}")
    print(f"one_us = {1e6 * one.seconds:.1f}")
    print(f"worst_us = {1e6 * worst.seconds:.1f}")
    print(f"column_us = {1e6 * worst_alone.seconds:.1f}")
    print(f"median_trip_us = {1e6 * worst_common.seconds:.1f}")
    print(f"read_share_pct = {100 * (worst_common.seconds - worst.seconds) / worst_common.seconds:.1f}")
    for name, result in [("zero_us", zero), ("one_us", one), ("worst_us", worst), ("column_us", worst_alone),
                         ("median_trip_us", worst_common)]:
        if not result.crossed:
            print(f"# {name} is a lower bound: no storage node crossed before the hold ended")
    print(f"leak_fa = {1e15 * currents[0]:.2f}")
    if len(currents) > 1:
        print(f"gmin_shift_pct = {100 * abs(currents[1] - currents[0]) / abs(currents[0]):.2f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"retention: {error}", file=sys.stderr)
        sys.exit(1)
