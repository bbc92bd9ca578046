#!/usr/bin/env python3
"""Model bench: block runs on one cell of the extracted array, the retention model, and the array's hold."""
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(1, str(ROOT))

import numpy  # noqa: E402

import retention as bench  # noqa: E402
from gen_core import Controls  # noqa: E402
from model.retention import (Cell, Curve, Law, Leakage, ModelError, Write, array_worst,  # noqa: E402
                             bitline_to_storage, fixture_miss, hold_time, kit_mismatch, level_slope, log_slope,
                             log_spread, pair_sigma, percentile, population, threshold_sigma, worst)

COOL_TEMP = 25.0
LEVEL_LOW = -0.8
LEVEL_STEP = 0.05
RAMP_NS = 20.0
STEP_V = 0.1
NUDGE_V = 0.05
# The law's sweep reaches 6.5 sigma of the write device either way, past the population's widest draw.
OFFSET_MAX_V = 0.12
OFFSET_STEP_V = 0.01
FIXTURE_CHECK_V = -0.1
WWL_EDGE_NS = 0.3
WRITE_W, WRITE_L = 0.42, 1.0
READ_W, READ_L = 0.42, 0.5
# A read-device offset that raises |Vt| by dVt lowers the level at which the read flips by dVt.
TRIP_PER_V = -1.0
# the latch's input pair, whose threshold difference is the read column's offset
LATCH_PAIR = ("xpin", "xpref")
READ_SPAN_V = 0.05
READ_STEP_V = 0.005
# The holds' storage nodes drift for tens of milliseconds with no edge, and the step ceiling sets
# most of their points, so it is four times the retention bench's 50 us.
HOLD_MAX_STEP_S = 200e-6
COUNT = 2_000_000
SEED = 7
PLOT_POINTS = 400
WELL_NOISE_V = 0.01
ARRAY_CELLS = 256
DRAWS = 500
DRAW_SEED = 11
WRITE_DEVICE = "xwrite.msky130_fd_pr__pfet_g5v0d10v5"


# block-run deck: the extracted array with one storage net brought out

def array_with_port(netlist_text, net):
    """The extracted dahwell_array renamed model_array, with NET as its last port."""
    found = re.search(r"^\.subckt dahwell_array\b(.*?)^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise bench.MeasureError("the netlist has no dahwell_array")
    body = found.group(1)
    if not re.search(rf"\s{re.escape(net)}\s", body):
        raise bench.MeasureError(f"the extracted array has no net {net}")
    groups = bench.logical_lines(".subckt dahwell_array" + body)
    head = " ".join(line.lstrip("+ ") if k else line for k, line in enumerate(groups[0]))
    ports = head.split()[2:]
    lines = [".subckt model_array " + " ".join(ports) + f" {net}"]
    for group in groups[1:]:
        lines += group
    return "\n".join(lines) + "\n.ends model_array", ports


def subcircuit(netlist_text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise bench.MeasureError(f"the netlist has no {name}")
    return found.group(0)


def cell_deck(corner, net, held):
    """Every array port on a source; the target row's word lines on their own sources.

    The floating deck drives the write bitlines through 16 write drivers, as the core does, and
    puts the other rows' WWL on a source of their own, so that a write can raise every row at once.
    """
    netlist = Path(corner.netlist).read_text()
    array, ports = array_with_port(netlist, net)
    row = int(re.search(r"xr(\d+)c\d+_dn", net).group(1))
    connections = []
    for port in ports:
        name = port.lower()
        if name.startswith("wbl"):
            connections.append("wbl")
        elif name.startswith("rbl"):
            connections.append("rbl")
        elif name == f"wwl{row}":
            connections.append("wwl")
        elif name == f"rwl{row}":
            connections.append("rwl")
        elif name.startswith("wwl"):
            connections.append("vdd" if held else "wwo")
        elif name.startswith("rwl") or name == "vss":
            connections.append("0")
        elif name == "bdc":
            connections.append("bdc")
        else:
            raise bench.MeasureError(f"unexpected array port {port}")
    title = "held" if held else "floating"
    lines = [f"Dahwell model: the extracted array with storage net {net} {title}",
             "", f'.include "{corner.header}"', "", array, "",
             "v_vdd vdd 0 dc {vdd}", "v_rbl rbl 0 dc 0",
             "v_wwl wwl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})", "v_rwl rwl 0 dc 0 pwl(0 0 1 0)",
             "v_bdc bdc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})"]
    if held:
        lines += ["v_wbl wbl 0 dc 0 pwl(0 0 1 0)", "v_dn dn 0 dc 0 pwl(0 0 1 0)"]
    else:
        # All 16 columns share one bitline net, so it takes 16 drivers to keep each column's drive.
        lines += ["", subcircuit(netlist, "dahwell_write_driver"), "",
                  "v_wwo wwo 0 dc {vdd} pwl(0 {vdd} 1 {vdd})", "v_ws ws 0 dc {vdd}", "v_wbl data 0 dc 0 pwl(0 0 1 0)",
                  *[f"xwd{bit} ws data wbl vdd 0 dahwell_write_driver" for bit in range(16)]]
    lines += ["xarray " + " ".join(connections) + " dn model_array", "",
              "* Trapezoidal integration rings on a node held by an ideal source, so Gear here.",
              ".option method=gear", "", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fixture_deck(corner, level, wbl, offsets, mismatch):
    """Copies of the one-cell leakage fixture with the storage node held at LEVEL and the hold's bias.

    With MISMATCH, DRAWS copies each draw their own devices. Without it, each offset has a copy
    whose write device gets its threshold shifted and one whose WWL is nudged instead.
    """
    header = Path(corner.header).read_text()
    if mismatch:
        if not re.search(r"^\.param MC_MM_SWITCH=0$", header, re.MULTILINE):
            raise bench.MeasureError(f"{corner.header} does not set MC_MM_SWITCH=0")
        header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
        header = re.sub(r"\bseed=\d+", f"seed={DRAW_SEED}", header)
    title = "mismatch draws" if mismatch else "threshold shifts and WWL nudges"
    lines = ["v_vdd vdd 0 dc {vdd}", "v_vss vss 0 dc 0", f"v_wbl wbl 0 dc {wbl:.6g}",
             f"v_level level 0 dc {level:.6g}", ""]
    if mismatch:
        for k in range(DRAWS):
            lines += [f"v_draw{k} draw{k} level dc 0", f"xdraw{k} wbl vss vdd vss vdd draw{k} retention_bitcell"]
    else:
        for k, offset in enumerate(offsets):
            lines += [f"v_shift{k} shift{k} level dc 0", f"xshift{k} wbl vss vdd vss vdd shift{k} retention_bitcell",
                      f"v_gate{k} gate{k} 0 dc {corner.vdd + offset:.6g}",
                      f"v_nudge{k} nudge{k} level dc 0", f"xnudge{k} wbl vss gate{k} vss vdd nudge{k} retention_bitcell"]
    return bench.cell_fixture(f"Dahwell model: one-cell leakage fixture, {title}", [header], lines, gear=False)


class FixtureRuns:
    """The one-cell fixture's copies in one session; currents into the copies' storage nodes are signed."""

    def __init__(self, corner, level, wbl, offsets, mismatch):
        self.level = level
        name = "model_draws" if mismatch else "model_fixture"
        self.session = bench.Session(fixture_deck(corner, level, wbl, offsets, mismatch), name, corner.folder)

    def currents(self, names, what):
        # A sweep of two points, since a table needs two samples; the first is the level itself.
        self.session.run([f"dc v_level {self.level:.6g} {self.level + 1e-4:.6g} 1e-4"], what)
        currents = []
        for start in range(0, len(names), 50):
            chunk = names[start:start + 50]
            table = self.session.table([f"i(v_{name})" for name in chunk], f"{what}{start}")
            currents += [bench.column(table, f"i(v_{name})")[0] for name in chunk]
        return currents

    def delvto(self, copy):
        device = f"@m.{copy}.{WRITE_DEVICE}[delvto]"
        lines = self.session.run([f"print {device}"], f"delvto of {copy}")
        for line in lines:
            found = re.search(r"\[delvto\]\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found:
                return float(found.group(1))
        raise bench.MeasureError(f"no delvto printed for {copy}")

    def shift(self, copy, offset, nominal):
        # BSIM4 adds delvto to a PMOS's negative vth0, so a larger |Vt| is a smaller delvto.
        self.session.run([f"alter @m.{copy}.{WRITE_DEVICE}[delvto] = {nominal - offset:.9g}"], f"shift of {copy}")

    def close(self):
        self.session.close()


def fixture_table(corner, level, wbl, offsets):
    """Currents of the fixture against the write device's |Vt| offset: shifted, and nudged at the gate."""
    runs = FixtureRuns(corner, level, wbl, offsets, mismatch=False)
    nominal = runs.delvto("xshift0")
    for k, offset in enumerate(offsets):
        runs.shift(f"xshift{k}", offset, nominal)
    count = len(offsets)
    currents = runs.currents([f"shift{k}" for k in range(count)] + [f"nudge{k}" for k in range(count)], "fixture")
    runs.close()
    return currents[:count], currents[count:]


def drawn_currents(corner, level, wbl):
    runs = FixtureRuns(corner, level, wbl, [], mismatch=True)
    currents = runs.currents([f"draw{k}" for k in range(DRAWS)], "draws")
    runs.close()
    return currents


def flat(source, level):
    return f"alter @{source}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]"


def charge(times, current, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        if times[k - 1] >= start and times[k] <= stop:
            total += 0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1])
    return total


class HeldRuns:
    """DC and transient runs with the storage net held by a source; currents into the net are signed."""

    def __init__(self, corner, net):
        self.corner = corner
        self.session = bench.Session(cell_deck(corner, net, True), "model_held", corner.folder)
        self.count = 0

    def bias(self, wbl, wwl, bdc, rwl=0.0, dn=0.0):
        return [flat("v_wbl", wbl), flat("v_wwl", wwl), flat("v_bdc", bdc), flat("v_rwl", rwl), flat("v_dn", dn),
                f"alter v_wbl dc = {wbl:.6g}", f"alter v_wwl dc = {wwl:.6g}", f"alter v_bdc dc = {bdc:.6g}",
                f"alter v_rwl dc = {rwl:.6g}", f"alter v_dn dc = {dn:.6g}"]

    def what(self, kind):
        self.count += 1
        return f"{kind}{self.count}"

    def leakage(self, wbl, temp, wwl=None):
        """Current into the net against its level, from a DC sweep."""
        vdd = self.corner.vdd
        what = self.what("leak")
        commands = self.bias(wbl, vdd if wwl is None else wwl, vdd)
        commands += [f"option temp={temp:g}", "save i(v_dn)", f"dc v_dn {LEVEL_LOW} {vdd + 0.1:.4g} {LEVEL_STEP}"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        names = list(table)
        return table[names[0]], bench.column(table, "i(v_dn)")

    def law(self, wbl, level, temp):
        """Leakage at LEVEL against the write device's |Vt| offset, from a sweep of its gate.

        A gate raised by dV leaves the write device's channel as a |Vt| raised by dV does, and moves
        nothing else that sets the node's current.
        """
        vdd = self.corner.vdd
        what = self.what("law")
        count = round(OFFSET_MAX_V / OFFSET_STEP_V)
        commands = self.bias(wbl, vdd, vdd, dn=level)
        commands += [f"option temp={temp:g}", "save i(v_dn)",
                     f"dc v_wwl {vdd - count * OFFSET_STEP_V:.6g} {vdd + count * OFFSET_STEP_V:.6g} {OFFSET_STEP_V:g}"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        gates = table[list(table)[0]]
        return Law([gate - vdd for gate in gates], bench.column(table, "i(v_dn)"))

    def capacitance(self, wbl, temp):
        """C_DN against level from the charging current of a slow ramp on the net."""
        vdd = self.corner.vdd
        what = self.what("cap")
        low, high = LEVEL_LOW, vdd + 0.1
        points = [(0.0, low), (2.0, low), (2.0 + RAMP_NS, high), (RAMP_NS + 4, high)]
        commands = self.bias(wbl, vdd, vdd, dn=low) + [
            f"option temp={temp:g}", f"alter @v_dn[pwl] = {bench.pwl_vector(points)}",
            "save i(v_dn)", f"tran 20p {RAMP_NS + 4}n 0 100p"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        times, current = bench.column(table, "time"), bench.column(table, "i(v_dn)")
        slope = (high - low) / (RAMP_NS * 1e-9)
        levels, values = [], []
        level = low + LEVEL_STEP
        while level < high - LEVEL_STEP / 2:
            levels.append(level)
            values.append(-bench.value_at(times, current, 2e-9 + (level - low) / slope) / slope)
            level += LEVEL_STEP
        if min(values) <= 0:
            raise bench.MeasureError(f"C_DN not positive over the ramp in {what}")
        return Curve(levels, values)

    def ratio(self, source, base, step, capacitance, temp, **bias):
        """Charge into the held net for a step on SOURCE, over the step and C_DN at the net's level."""
        what = self.what("ratio")
        points = [(0.0, base), (2.0, base), (2.1, base + step), (6.0, base + step)]
        commands = self.bias(**bias) + [f"option temp={temp:g}", f"alter @{source}[pwl] = {bench.pwl_vector(points)}",
                                        "save i(v_dn)", "tran 10p 6n 0 20p"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        times, current = bench.column(table, "time"), bench.column(table, "i(v_dn)")
        return charge(times, current, 1.5e-9, 6e-9) / step / capacitance(bias.get("dn", 0.0))

    def close(self):
        self.session.close()


class FloatingRuns:
    """The write's last two steps on a floating net, with the hold's own WWL and BD_C waveforms."""

    def __init__(self, corner, net):
        self.corner = corner
        self.session = bench.Session(cell_deck(corner, net, False), "model_floating", corner.folder)
        self.count = 0

    def write(self, wbl, edges, temp, wwl_shift=0.0, well=None, every_row=False):
        """Net level while WWL is low, just before the well's return, and once the well has settled.

        WWL at its low level holds the net at the bitline through the write device at the operating
        point, so the net starts from where a write leaves it. WELL replaces the hold's BD_C waveform.
        With EVERY_ROW the other rows' WWL move with the target's, unshifted, as in a write of all
        16 rows in one access.
        """
        self.count += 1
        what = f"write{self.count}"
        wwl = [(t, v + wwl_shift) for t, v in edges.wwl]
        others = edges.wwl if every_row else [(0.0, self.corner.vdd), (1.0, self.corner.vdd)]
        bdc = edges.bdc if well is None else well
        commands = [flat("v_wbl", wbl), f"alter v_wbl dc = {wbl:.6g}", flat("v_rwl", 0.0),
                    f"alter v_wwl dc = {wwl[0][1]:.6g}", f"alter @v_wwl[pwl] = {bench.pwl_vector(wwl)}",
                    f"alter v_wwo dc = {others[0][1]:.6g}", f"alter @v_wwo[pwl] = {bench.pwl_vector(others)}",
                    f"alter v_bdc dc = {bdc[0][1]:.6g}", f"alter @v_bdc[pwl] = {bench.pwl_vector(bdc)}",
                    f"option temp={temp:g}", "save v(dn)", f"tran 10p {edges.end_ns + 0.5:g}n 0 50p"]
        self.session.run(commands, what)
        table = self.session.table(["v(dn)"], what)
        times, level = bench.column(table, "time"), bench.column(table, "v(dn)")
        return [bench.value_at(times, level, at * 1e-9) for at in (edges.lead_ns / 2, edges.high_ns, edges.end_ns)]

    def close(self):
        self.session.close()


# transistor holds on the retention bench's deck

@dataclass
class TransistorHold:
    alone: object    # bench.Hold against each cell's column trip
    margin: object   # bench.Hold against the column trip less the read margin
    node: str        # storage net nearest its trip at the hold's end
    start: float     # that node's level once the well has settled
    limit: float     # that node's column trip
    table: Path      # worst, level, BD_C, VDD and WWL of the target row against time
    last: float      # last access edge of the hold's write, ns


def hold_plan(data):
    """Controls, last access edge and held nodes (with their columns) of the hold of DATA.

    The '0' goes into all 16 rows in one access, as in the retention bench, and every cell is held.
    The '1' goes into the trip search's row alone, one access as the last of the retention bench's
    16 one-row writes, so its 16 cells stand for the array's.
    """
    if data == 0:
        controls, last = bench.hold_controls(0x0000)
        rows = list(bench.ROWS)
    else:
        controls, last = Controls(), bench.HOLD_EDGE
        controls.write(last, bench.TARGET_ROW, 0xFFFF)
        rows = [bench.TARGET_ROW]
    nodes = [(bench.dn(row, bit), bit) for row in rows for bit in bench.BITS]
    return controls, last, nodes


def nearest(finals, limit, rising):
    """The node whose final level has gone furthest toward its limit, in the hold's direction."""
    if not finals:
        raise bench.MeasureError("no held node to judge")
    pick = max if rising else min
    return pick(finals, key=lambda node: finals[node] - limit[node])


def transistor_holds(session, corner, columns):
    """Both holds against the trip search's columns, each cell at its own column's trip.

    Returns a TransistorHold by data value. The '1' hold stops once it has outlived the '0'.
    """
    median = bench.median_trip(columns)
    results = {}
    for data, rising in [(0, True), (1, False)]:
        controls, last, held = hold_plan(data)
        nodes = [node for node, _ in held]
        limit = {node: columns[bit][data] for node, bit in held}
        margin = -bench.READ_MARGIN_V if rising else bench.READ_MARGIN_V
        outlive = results[0].alone.seconds if data == 1 and results[0].alone.crossed else None
        table, well_after, start_at = bench.hold_run(session, corner, data, controls, last, limit, median,
                                                     HOLD_MAX_STEP_S, outlive)
        times, worst_distance = bench.column(table, "time"), bench.column(table, "worst")
        well, supply = bench.column(table, "v(xcore.bdc)"), bench.column(table, "v(vdd)")
        alone, _ = bench.hold_time(times, worst_distance, well, supply, 0.0, rising, well_after)
        judged, _ = bench.hold_time(times, worst_distance, well, supply, margin, rising, well_after)

        levels = bench.final_levels(session, nodes, data)
        node = nearest({name: bench.column(levels, name)[-1] for name in nodes}, limit, rising)
        start_at = min(start_at, times[-1])
        start = bench.value_at(bench.column(levels, "time"), bench.column(levels, node), start_at)
        results[data] = TransistorHold(alone, judged, node, start, limit[node],
                                       corner.folder / f"{session.name}_hold{data}.txt", last)
    return results


# read path: the latch's offset and the read device's current at the trip

def latch_pair(netlist_text):
    """Kit device, W and L (um) of the latch's input pair; both halves must match."""
    sizes = []
    for name in LATCH_PAIR:
        found = re.search(rf"^{name}\s+(?:\S+\s+){{4}}sky130_fd_pr__(\S+)\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)",
                          netlist_text, re.MULTILINE)
        if not found:
            raise bench.MeasureError(f"the read column has no device {name} with w and l")
        sizes.append((found.group(1), float(found.group(2)), float(found.group(3))))
    if sizes[0] != sizes[1]:
        raise bench.MeasureError(f"the latch pair differs: {sizes[0]} against {sizes[1]}")
    return sizes[0]


def reference_volts(rails_text):
    """VREF's settled level from the rails' PWL."""
    found = re.search(r"^vvref\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", rails_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise bench.MeasureError("the rails give no vvref PWL")
    try:
        return float(found.group(1).split()[-1])
    except ValueError as error:
        raise bench.MeasureError(f"unreadable VREF level {found.group(1)!r}") from error


def read_deck(corner, reference):
    body = ["v_vdd vdd 0 dc {vdd}", f"v_rbl rbl 0 dc {reference:.6g}", "v_level level 0 dc 0",
            "xcell 0 rbl vdd vdd vdd level retention_bitcell"]
    return bench.cell_fixture("Dahwell model: read current of one cell against its storage level",
                              [f'.include "{corner.header}"'], body, gear=False)


def read_current(corner, trip, reference, temp):
    """Read current against the storage level over READ_SPAN_V either side of TRIP, bitline at REFERENCE."""
    session = bench.Session(read_deck(corner, reference), "model_read", corner.folder)
    low, high = trip - READ_SPAN_V, trip + READ_SPAN_V
    session.run([f"option temp={temp:g}", "save i(v_rbl)", f"dc v_level {low:.6g} {high + 1e-6:.6g} {READ_STEP_V:g}"],
                "read sweep")
    table = session.table(["i(v_rbl)"], "read")
    session.close()
    return table[list(table)[0]], bench.column(table, "i(v_rbl)")


# the last write of each hold, through the real shifter and well driver

class Edges:
    """WWL and BD_C of a hold's last write, from WWL's rise to the settled well, shifted to start at LEAD_NS."""

    lead_ns = 1.0
    sample_ns = 0.1

    def __init__(self, path, last, logic_ns):
        table = bench.read_table(path)
        times = bench.column(table, "time")
        first = last + 10 + logic_ns - 0.5
        well_return = last + 15 + logic_ns
        # A hold that stopped at once, with a level already past its limit, ends before the well
        # has had its full 10 ns, and then its last sample stands for the settled well.
        settled = min(last + 25 + logic_ns, 1e9 * times[-1])
        count = int((settled - first) / self.sample_ns + 1e-6)
        grid = [first + k * self.sample_ns for k in range(count + 1)]
        settled = grid[-1]

        def waveform(name):
            values = bench.column(table, name)
            points = [bench.value_at(times, values, min(t * 1e-9, times[-1])) for t in grid]
            return [(0.0, points[0])] + [(self.lead_ns + t - first, v) for t, v in zip(grid, points)]

        self.wwl = waveform(bench.WRITE_LINE)
        self.bdc = waveform("v(xcore.bdc)")
        self.high_ns = self.lead_ns + well_return - first
        self.end_ns = self.lead_ns + settled - first
        well = bench.column(table, "v(xcore.bdc)")
        self.high = bench.value_at(times, well, well_return * 1e-9)
        self.low = bench.value_at(times, well, min(settled * 1e-9, times[-1]))
        if self.high < self.low - WELL_NOISE_V:
            raise bench.MeasureError(f"BD_C rose at the well's return in {path}")

    def step(self, high, low):
        """An ideal well step from HIGH to LOW at the return's time, for the coupling ratio alone."""
        edge = self.high_ns
        return [(0.0, high), (edge, high), (edge + 0.5, low), (self.end_ns + 1, low)]


def relative_error(modelled, transistor):
    """Model against transistors in percent, or None when the transistor hold started past its trip."""
    if not transistor > 0:
        return None
    return 100 * abs(modelled - transistor) / transistor


def environment_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise bench.MeasureError(f"signoff environment has no number {name}") from error


def main():
    corner = bench.Corner.from_environment()
    temp = environment_float("SIGNOFF_TEMP")
    vbb = environment_float("SIGNOFF_VBB")
    vdd = corner.vdd

    # transistors: each column's trip from real reads, then a hold of each value in the same session
    session = bench.Session(bench.deck(corner), "model", corner.folder)
    columns, _ = bench.characterise(session, corner)
    holds = transistor_holds(session, corner, columns)
    session.close()
    transistor = bench.worst_of(holds[0].alone, holds[1].alone)
    transistor_data = 0 if transistor.seconds == holds[0].alone.seconds else 1
    transistor_margin = bench.worst_of(holds[0].margin, holds[1].margin)
    net = holds[transistor_data].node.split(".")[-1].rstrip(")")

    # block runs on that cell, held
    held = HeldRuns(corner, net)
    leak, capacitance, bitline = {}, {}, {0: vdd, 1: 0.0}
    for data in (0, 1):
        levels, hot = held.leakage(bitline[data], temp)
        _, cool = held.leakage(bitline[data], COOL_TEMP)
        leak[data] = Leakage(list(levels), list(hot), list(cool), temp, COOL_TEMP)
        capacitance[data] = held.capacitance(bitline[data], temp)
    ratios = {
        "wwl": held.ratio("v_wwl", vdd, STEP_V, capacitance[0], temp, wbl=vdd, wwl=vdd, bdc=vdd),
        "rwl": held.ratio("v_rwl", 0.0, STEP_V, capacitance[0], temp, wbl=vdd, wwl=vdd, bdc=vdd),
    }

    # block runs on that cell, floating: the WWL rise and the well's return, with the '0' written
    # into every row in one access and the '1' one row an access, as the hold writes them
    floating = FloatingRuns(corner, net)
    writes, landed, edges = {}, {}, {}
    every_row = {0: True, 1: False}
    for data in (0, 1):
        edges[data] = Edges(holds[data].table, holds[data].last, corner.logic_ns)
        start, risen, returned = floating.write(vdd * data, edges[data], temp, every_row=every_row[data])
        swing = edges[data].high - edges[data].low
        c_inject = capacitance[data].mean(start, risen)

        # The coupling ratio comes from the corner's nominal VBB stepped down to VDD, so that it stays
        # defined when the real driver hardly moves the well.
        _, step_risen, step_returned = floating.write(vdd * data, edges[data], temp, well=edges[data].step(vbb, vdd),
                                                      every_row=every_row[data])
        ratio_well = (step_risen - step_returned) / (vbb - vdd)
        writes[data] = Write(swing, ratio_well, c_inject * (risen - start), c_inject, start)
        landed[data] = returned

    # the hold moves the bitline to the opposite level, and DN follows through its coupling to WBL
    for data in (0, 1):
        write = writes[data]
        write.bitline_step = bitline[data] - vdd * data
        write.ratio_bitline = held.ratio("v_wbl", vdd * data, write.bitline_step, capacitance[data], temp,
                                         wbl=vdd * data, wwl=vdd, bdc=vdd, dn=write.level())
    laws = {data: held.law(bitline[data], writes[data].hold_start(), temp) for data in (0, 1)}
    held.close()

    # model retention of each value from its written level to its column's trip
    zero_limit, one_limit = holds[0].limit, holds[1].limit
    hot = {data: Curve(*leak[data].curve(temp)) for data in (0, 1)}
    cells = {0: Cell(capacitance[0], hot[0], writes[0].hold_start(), zero_limit),
             1: Cell(capacitance[1], hot[1], writes[1].hold_start(), one_limit)}
    times = {data: float(hold_time(cells[data], cells[data].written, cells[data].trip)) for data in (0, 1)}
    finite = {data: (t if numpy.isfinite(t) else None) for data, t in times.items()}
    modelled, data_name = worst(finite[0], finite[1])
    data = int(data_name)
    error = relative_error(modelled, transistor.seconds)

    # the same with the read margin off each trip, as the retention bench judges its holds
    margins = {0: -bench.READ_MARGIN_V, 1: bench.READ_MARGIN_V}
    margin_times = {value: float(hold_time(cells[value], cells[value].written, cells[value].trip + margins[value]))
                    for value in (0, 1)}
    modelled_margin, _ = worst(*[(t if numpy.isfinite(t) else None) for t in (margin_times[0], margin_times[1])])
    margin_error = relative_error(modelled_margin, transistor_margin.seconds)

    # the written level against the write device's |Vt|, from WWL nudged either way on the worse value
    nudged = [floating.write(vdd * data, edges[data], temp, shift, every_row=every_row[data])[1]
              for shift in (-NUDGE_V, NUDGE_V)]
    floating.close()
    level_per_v = level_slope(nudged[0], nudged[1], NUDGE_V)

    # population of the worse value
    coefficient = kit_mismatch(os.environ.get("PDK_ROOT", ""))
    sigma_write = threshold_sigma(coefficient, WRITE_W, WRITE_L)
    sigma_read = threshold_sigma(coefficient, READ_W, READ_L)
    law = laws[data]
    device, pair_w, pair_l = latch_pair((ROOT / "spice" / "dahwell_read_column.spice").read_text())
    coefficient_latch = kit_mismatch(os.environ.get("PDK_ROOT", ""), device)
    sigma_latch_bitline = pair_sigma(coefficient_latch, pair_w, pair_l)
    reference = reference_volts((HERE / "rails.inc").read_text())
    read_levels, read_currents = read_current(corner, cells[data].trip, reference, temp)
    read_slope = log_slope(read_levels, read_currents, cells[data].trip)
    sigma_latch = bitline_to_storage(sigma_latch_bitline, reference, read_slope)
    trips = [columns[bit][data] for bit in bench.BITS]
    population_times, population_written, noise = population(
        cells[data], law, level_per_v, TRIP_PER_V, sigma_write, sigma_read, temp, COUNT, SEED, trips, sigma_latch)
    p1 = percentile(population_times, 0.01)
    ppm = percentile(population_times, 1e-6)
    arrays = array_worst(population_times, ARRAY_CELLS)
    array_points = {share: percentile(arrays, share / 100) for share in (10, 50, 90)}

    # the law against the one-cell fixture: a real threshold shift, and the kit's own mismatch draws
    hold_level = writes[data].hold_start()
    shifted, fixture_nudged = fixture_table(corner, hold_level, bitline[data], law.offsets)
    exact, fixture_law = Law(law.offsets, shifted), Law(law.offsets, fixture_nudged)
    drawn = drawn_currents(corner, hold_level, bitline[data])
    spread_transistor = log_spread(drawn)
    spread_model = law.spread(sigma_write, COUNT, SEED)
    spread_error = 100 * abs(spread_model - spread_transistor) / spread_transistor

    # report
    print(f"# cell {net}, the first to cross its column's trip in the transistor hold of '{transistor_data}'")
    print(f"# its column's trip from real reads: '0' {1000 * zero_limit:.1f} mV, '1' {1000 * one_limit:.1f} mV")
    print("# column trips of the '{}' (mV): {}".format(data, " ".join(f"{1000 * trip:.1f}" for trip in trips)))
    for data_value in (0, 1):
        w, high, low = writes[data_value], edges[data_value].high, edges[data_value].low
        print(f"# write {data_value}: bitline {w.start:.3f} V; WWL's rise injects "
              f"{1e15 * w.injected:.3f} fC into C_DN {1e15 * w.capacitance:.3f} fF (+{1000 * w.injected / w.capacitance:.1f} mV); "
              f"well {high:.4f} to {low:.4f} V (swing {1000 * w.swing:.1f} mV) through ratio {w.ratio_well:.4f} "
              f"({-1000 * w.ratio_well * w.swing:.1f} mV); level {1000 * w.level():.1f} mV "
              f"(floating run {1000 * landed[data_value]:.1f} mV); WBL steps {w.bitline_step:+.2f} V through ratio "
              f"{w.ratio_bitline:.4f}, so the hold starts at {1000 * w.hold_start():.1f} mV")
    print(f"# coupling ratios to DN at the '0' hold bias: WWL {ratios['wwl']:.4f}, RWL (alpha) {ratios['rwl']:.4f}")
    for data_value in (0, 1):
        level = writes[data_value].hold_start()
        print(f"# leakage '{data_value}' at its hold's start: {1e15 * leak[data_value].at(level, temp):.2f} fA at {temp:g} C, "
              f"{1e15 * leak[data_value].at(level, COOL_TEMP):.3f} fA at {COOL_TEMP:g} C; "
              f"C_DN {1e15 * capacitance[data_value](level):.3f} fF")
    print(f"# mismatch: sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 {coefficient:g} V um, sigma write "
          f"{1000 * sigma_write:.1f} mV, read {1000 * sigma_read:.1f} mV; "
          f"written level {level_per_v:.4f} V/V (WWL -{1000 * NUDGE_V:.0f} and +{1000 * NUDGE_V:.0f} mV: "
          f"{1000 * nudged[0]:.1f} and {1000 * nudged[1]:.1f} mV); trip {TRIP_PER_V:g} V/V; kT/C {1000 * noise:.2f} mV")
    read_at_trip = abs(float(numpy.interp(cells[data].trip, read_levels, read_currents)))
    print(f"# latch: {device} pair {pair_w:g} um by {pair_l:g} um, sw_mm_vth0 {coefficient_latch:g} V um, "
          f"{1000 * sigma_latch_bitline:.2f} mV at the bitline; read current {1e6 * read_at_trip:.3f} uA at the trip "
          f"with RBL at VREF {reference:g} V, d ln I/dV {read_slope:.2f} /V, so {1000 * sigma_latch:.2f} mV "
          "at the storage node")
    print(f"# leakage law of the '{data}' at {1000 * hold_level:.1f} mV: write |Vt| offset (mV), retention ratio "
          "of the law, of the fixture's shifted device and of its nudged gate")
    for offset in (-0.1, -0.08, -0.06, -0.04, 0.04, 0.1):
        print(f"#   {1000 * offset:+5.0f}  {1 / law.scale(offset):.3f}  {1 / exact.scale(offset):.3f}  "
              f"{1 / fixture_law.scale(offset):.3f}")
    print(f"# spread of ln I at the hold level: {DRAWS} fixture draws with the kit's mismatch (seed {DRAW_SEED}) "
          f"against the law over {COUNT} offsets")
    print(f"# population {COUNT} cells of the '{data}', seed {SEED}; worst of {len(arrays)} arrays of {ARRAY_CELLS}")
    print(f"zero_mv = {1000 * writes[0].level():.1f}")
    print(f"one_mv = {1000 * writes[1].level():.1f}")
    print(f"hold_zero_mv = {1000 * writes[0].hold_start():.1f}")
    print(f"hold_one_mv = {1000 * writes[1].hold_start():.1f}")
    print(f"transistor_zero_mv = {1000 * holds[0].start:.1f}")
    print(f"transistor_one_mv = {1000 * holds[1].start:.1f}")
    for name, value in [("model_zero_us", finite[0]), ("model_one_us", finite[1])]:
        print(f"{name} = {1e6 * value:.1f}" if value is not None else f"# {name}: never trips")
    print(f"retention_us = {1e6 * modelled:.1f}")
    print(f"transistor_us = {1e6 * transistor.seconds:.1f}")
    if not transistor.crossed:
        print("# transistor_us is a lower bound: no storage node crossed before the hold ended")
    if error is None:
        # No figure, so the row fails as unmeasured while the written levels are still judged.
        print("# retention_error_pct: none, the transistor hold started past its trip point")
    else:
        print(f"retention_error_pct = {error:.2f}")
    print(f"retention_margin_us = {1e6 * modelled_margin:.1f}")
    print(f"transistor_margin_us = {1e6 * transistor_margin.seconds:.1f}")
    if margin_error is not None:
        print(f"margin_error_pct = {margin_error:.2f}")
    print(f"latch_sigma_mv = {1000 * sigma_latch:.2f}")
    print(f"level_per_v = {level_per_v:.4f}")
    print(f"retention_p1_us = {1e6 * p1:.1f}")
    print(f"retention_ppm_us = {1e6 * ppm:.1f}")
    for share, seconds in array_points.items():
        print(f"array_worst_p{share}_us = {1e6 * seconds:.1f}")
    print(f"leak_spread_model = {spread_model:.4f}")
    print(f"leak_spread_transistor = {spread_transistor:.4f}")
    print(f"leak_spread_error_pct = {spread_error:.2f}")
    print(f"fixture_miss_pct = {100 * fixture_miss(exact, fixture_law, FIXTURE_CHECK_V):.2f}")
    print(f"law_miss_pct = {100 * fixture_miss(exact, law, FIXTURE_CHECK_V):.2f}")
    print(f"cpu_s = {bench.cpu_seconds():.0f}")

    with open(corner.folder / "model_fixture.txt", "w") as out:
        out.write(f"# benches/model_bench.py (signoff sim signoff/dahwell.toml model --corner {corner.name} "
                  f"--at temp={temp:g}): one-cell leakage fixture, '{data}' held at {1000 * hold_level:.1f} mV\n")
        out.write("offset_mv shifted_fa nudged_fa\n")
        for offset, one, other in zip(law.offsets, shifted, fixture_nudged):
            out.write(f"{1000 * offset:.1f} {1e15 * one:.6g} {1e15 * other:.6g}\n")

    with open(corner.folder / "model_plot.txt", "w") as out:
        out.write(f"transistor_us {1e6 * transistor.seconds:.3f}\n")
        order = numpy.argsort(population_times)
        for k in numpy.unique(numpy.geomspace(1, COUNT, PLOT_POINTS).astype(int) - 1):
            out.write(f"population_us {1e6 * population_times[order[k]]:.3f} {(k + 1) / COUNT:.4e}\n")
        for k in range(0, COUNT, COUNT // PLOT_POINTS):
            out.write(f"written_mv {1000 * population_written[k]:.3f}\n")
        level = writes[0].level()
        for temp_point in range(-40, 90, 5):
            out.write(f"fit {temp_point} {leak[0].at(level, temp_point):.6e}\n")
        for temp_point in (temp, COOL_TEMP):
            out.write(f"run {temp_point:g} {leak[0].at(level, temp_point):.6e}\n")
        for offset in law.offsets:
            out.write(f"law {1000 * offset:.1f} {1 / law.scale(offset):.6g} {1 / exact.scale(offset):.6g}\n")


if __name__ == "__main__":
    try:
        main()
    except (bench.MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
