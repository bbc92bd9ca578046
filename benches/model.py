#!/usr/bin/env python3
"""Model bench: block runs of the bit cell, the model's retention, and the nominal cell on transistors."""
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
# This script is itself named model, so the package is looked up from the project root first.
sys.path.insert(0, str(ROOT))
sys.modules.pop("model", None)

import retention as bench  # noqa: E402
from model.retention import (Cell, Curve, Leakage, ModelError, Write, kit_mismatch, percentile,  # noqa: E402
                             population, retention_seconds, threshold_sigma, worst)

COOL_TEMP = 25.0
LEVEL_STEP = 0.1
RAMP_NS = 20.0
STEP_V = 0.1
NUDGE_V = 0.05
WRITE_W, WRITE_L = 0.42, 1.0
READ_W, READ_L = 0.42, 0.5
COUNT = 20000
SEED = 7


def cell_deck(corner):
    bitcell = bench.bench_bitcell((ROOT / "spice" / "dahwell_array.spice").read_text())
    lines = ["Dahwell model: bit cell with every terminal held by a source",
             "", f'.include "{corner.header}"', f'.include "{corner.netlist}"', "",
             bitcell, "",
             "v_wbl wbl 0 dc 0", "v_rbl rbl 0 dc 0", "v_wwl wwl 0 dc {vdd}", "v_rwl rwl 0 dc 0",
             "v_bdc bdc 0 dc {vdd}", "v_dn dn 0 dc 0",
             "xcell wbl rbl wwl rwl bdc dn retention_bitcell", "",
             ".option method=gear", "", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge(times, current, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        if times[k - 1] >= start and times[k] <= stop:
            total += 0.5 * (current[k] + current[k - 1]) * (times[k] - times[k - 1])
    return total


class CellRuns:
    def __init__(self, corner, vbb, nvpp):
        self.corner, self.vbb, self.nvpp = corner, vbb, nvpp
        self.session = bench.Session(cell_deck(corner), "model_cell", corner.folder)
        self.count = 0

    def bias(self, wbl, wwl, bdc, dn=0.0, rwl=0.0):
        return [f"alter v_wbl dc = {wbl:.6g}", f"alter v_wwl dc = {wwl:.6g}", f"alter v_bdc dc = {bdc:.6g}",
                f"alter v_dn dc = {dn:.6g}", f"alter v_rwl dc = {rwl:.6g}"]

    def leakage(self, wbl, temp, wwl=None):
        vdd = self.corner.vdd
        self.count += 1
        what = f"leak{self.count}"
        commands = self.bias(wbl, vdd if wwl is None else wwl, vdd)
        commands += [f"option temp={temp:g}", "save i(v_dn)", f"dc v_dn -0.6 {vdd + 0.2:.4g} {LEVEL_STEP}"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        return column_pair(table, "v-sweep", "i(v_dn)")

    def pulse(self, source, base, high, at_ns, edge_ns, length_ns, held, temp, fixed):
        """Charge into the held storage node while SOURCE steps from BASE to HIGH."""
        self.count += 1
        what = f"pulse{self.count}"
        points = [(0.0, base), (at_ns, base), (at_ns + edge_ns, high), (length_ns, high)]
        commands = self.bias(**fixed) + [f"alter v_dn dc = {held:.6g}", f"option temp={temp:g}",
                                         f"alter @{source}[pwl] = {bench.pwl_vector(points)}",
                                         "save i(v_dn)", f"tran 10p {length_ns}n 0 50p",
                                         f"alter @{source}[pwl] = [ 0 {base:.6g} 1 {base:.6g} ]"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        times, current = bench.column(table, "time"), bench.column(table, "i(v_dn)")
        return charge(times, current, (at_ns - 0.5) * 1e-9, (at_ns + edge_ns + 2) * 1e-9)

    def capacitance(self, wbl, temp):
        """C_DN against level from the charging current of a slow ramp on the node."""
        vdd = self.corner.vdd
        self.count += 1
        what = f"cap{self.count}"
        low, high = -0.6, vdd + 0.2
        points = [(0.0, low), (2.0, low), (2.0 + RAMP_NS, high), (RAMP_NS + 4, high)]
        commands = self.bias(wbl, vdd, vdd) + [f"option temp={temp:g}",
                                                f"alter @v_dn[pwl] = {bench.pwl_vector(points)}",
                                                "save i(v_dn)", f"tran 20p {RAMP_NS + 4}n 0 100p"]
        self.session.run(commands, what)
        table = self.session.table(["i(v_dn)"], what)
        times, current = bench.column(table, "time"), bench.column(table, "i(v_dn)")
        slope = (high - low) / (RAMP_NS * 1e-9)
        levels, values = [], []
        level = low + LEVEL_STEP
        while level < high - LEVEL_STEP / 2:
            at = 2e-9 + (level - low) / slope
            levels.append(level)
            values.append(-bench.value_at(times, current, at) / slope)
            level += LEVEL_STEP
        self.session.run([f"alter @v_dn[pwl] = [ 0 0 1 0 ]"], what + " reset")
        return Curve(levels, values)

    def close(self):
        self.session.close()


def column_pair(table, x_name, y_name):
    names = list(table)
    x = table[names[0]] if x_name not in table else table[x_name]
    return x, bench.column(table, y_name)


def environment_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise bench.MeasureError(f"signoff environment has no number {name}") from error


def main():
    corner = bench.Corner.from_environment()
    temp = environment_float("SIGNOFF_TEMP")
    nvpp = environment_float("SIGNOFF_NVPP")
    vdd = corner.vdd

    # block runs on the bit cell
    vbb = environment_float("SIGNOFF_VBB")
    runs = CellRuns(corner, vbb, nvpp)
    leak = {}
    for data, wbl in [(0, vdd), (1, 0.0)]:
        levels, hot = runs.leakage(wbl, temp)
        _, cool = runs.leakage(wbl, COOL_TEMP)
        leak[data] = Leakage(list(levels), list(hot), list(cool), temp, COOL_TEMP)
    _, nudged = runs.leakage(vdd, temp, wwl=vdd + NUDGE_V)
    capacitance = {0: runs.capacitance(0.0, temp), 1: runs.capacitance(vdd, temp)}

    ratios = {}
    for name, source, base in [("bdc", "v_bdc", vdd), ("wwl", "v_wwl", vdd), ("rwl", "v_rwl", 0.0)]:
        fixed = dict(wbl=0.0, wwl=vdd, bdc=vdd)
        q = runs.pulse(source, base, base + STEP_V, 2, 0.1, 6, 0.0, temp, fixed)
        ratios[name] = q / STEP_V / capacitance[0](0.0)

    write_bias = dict(wbl=0.0, wwl=nvpp, bdc=vbb)
    injected0 = runs.pulse("v_wwl", nvpp, vdd, 2, 0.2, 8, 0.0, temp, write_bias)
    injected_nudge = runs.pulse("v_wwl", nvpp + NUDGE_V, vdd, 2, 0.2, 8, 0.0, temp,
                                dict(write_bias, wwl=nvpp + NUDGE_V))
    injected1 = runs.pulse("v_wwl", nvpp, vdd, 2, 0.2, 8, vdd, temp, dict(write_bias, wbl=vdd))
    runs.close()

    # transistors: trip point from real reads, then the hold
    limits, _ = bench.characterise(corner)
    holds = bench.hold(corner, limits)
    well_table = bench.read_table(corner.folder / "retention_hold_hold0.txt")
    well = bench.column(well_table, "v(xcore.bdc)")
    vbb_real = max(well)
    swing = vbb_real - vdd
    transistor = bench.worst_of(holds[0][0], holds[1][0])

    # written levels, two passes so C_DN is taken near the landing level
    writes = {}
    for data, start, injected in [(0, 0.0, injected0), (1, vdd, injected1)]:
        write = Write(swing, ratios["bdc"], injected, capacitance[data](start), start)
        write.capacitance = capacitance[data](write.level())
        writes[data] = write

    hot_leak = {data: (lambda v, d=data: leak[d].at(v, temp)) for data in (0, 1)}
    zero_limit, one_limit = limits
    zero = retention_seconds(capacitance[0], hot_leak[0], writes[0].level(), zero_limit)
    one = retention_seconds(capacitance[1], hot_leak[1], writes[1].level(), one_limit)
    modelled, data_name = worst(zero, one)
    error = 100 * abs(modelled - transistor.seconds) / transistor.seconds

    # population of the worse value
    coefficient = kit_mismatch(os.environ.get("PDK_ROOT", ""))
    sigma_write = threshold_sigma(coefficient, WRITE_W, WRITE_L)
    sigma_read = threshold_sigma(coefficient, READ_W, READ_L)
    base_current = leak[0].at(writes[0].level(), temp)
    index = min(range(len(leak[0].levels)), key=lambda k: abs(leak[0].levels[k] - writes[0].level()))
    slope = math.log(abs(nudged[index]) / abs(leak[0].current_hot[index])) / NUDGE_V
    level_per_v = (injected_nudge - injected0) / NUDGE_V / writes[0].capacitance
    data = int(data_name)
    cell = Cell(capacitance[data], hot_leak[data], writes[data].level(), limits[data])
    times, noise = population(cell, slope, level_per_v, -1.0, sigma_write, sigma_read, temp, COUNT, SEED)
    p1 = percentile(times, 0.01)
    ppm = percentile(times, 1e-6) if COUNT >= 1e6 else min(times)

    # report
    print(f"# well: VBB_real {vbb_real:.4f} V, swing {swing:.4f} V")
    print(f"# ratios to DN: BD_C {ratios['bdc']:.4f}, WWL {ratios['wwl']:.4f}, RWL {ratios['rwl']:.4f}")
    for data in (0, 1):
        w = writes[data]
        print(f"# write {data}: start {w.start:.3f} V, injected {1e15 * w.injected:.3f} fC, "
              f"C_DN {1e15 * w.capacitance:.3f} fF, coupled {-w.ratio_well * w.swing * 1000:.1f} mV, "
              f"level {1000 * w.level():.1f} mV")
    print(f"# alpha (RWL ratio) {ratios['rwl']:.4f}")
    print(f"# leakage at the written 0: {1e15 * base_current:.2f} fA at {temp:g} C, "
          f"{1e15 * leak[0].at(writes[0].level(), COOL_TEMP):.3f} fA at {COOL_TEMP:g} C, "
          f"Ea {leak[0].activation_ev(index):.3f} eV (Arrhenius)")
    print(f"# mismatch: sw_mm_vth0 {coefficient:g} V um, sigma write {1000 * sigma_write:.1f} mV, "
          f"read {1000 * sigma_read:.1f} mV; slope {slope:.2f} /V; level {level_per_v:.4f} V/V; kT/C {1000 * noise:.2f} mV")
    print(f"# population {COUNT} cells, seed {SEED}; ppm figure is the population minimum below 1e6 cells")
    print(f"zero_mv = {1000 * writes[0].level():.1f}")
    print(f"one_mv = {1000 * writes[1].level():.1f}")
    print(f"transistor_zero_start_mv = {1000 * holds[0][2]:.1f}")
    print(f"trip_zero_mv = {1000 * zero_limit:.1f}")
    print(f"model_zero_us = {1e6 * zero:.1f}" if zero is not None else "# model '0' never trips")
    print(f"model_one_us = {1e6 * one:.1f}" if one is not None else "# model '1' never trips")
    print(f"retention_us = {1e6 * modelled:.1f}")
    print(f"transistor_us = {1e6 * transistor.seconds:.1f}")
    if not transistor.crossed:
        print("# transistor_us is a lower bound")
    print(f"retention_error_pct = {error:.2f}")
    print(f"retention_p1_us = {1e6 * p1:.1f}")
    print(f"retention_ppm_us = {1e6 * ppm:.1f}")
    print(f"cpu_s = {bench.cpu_seconds():.0f}")

    with open(corner.folder / "model_plot.txt", "w") as out:
        out.write(f"transistor_us {1e6 * transistor.seconds:.3f}\n")
        for t in sorted(times)[::max(1, COUNT // 400)]:
            out.write(f"population_us {1e6 * t:.3f}\n")
        for temp_point in range(-40, 90, 5):
            out.write(f"fit {temp_point} {leak[0].at(writes[0].level(), temp_point):.6e}\n")
        out.write(f"run {temp:g} {base_current:.6e}\n")
        out.write(f"run {COOL_TEMP:g} {leak[0].at(writes[0].level(), COOL_TEMP):.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (bench.MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
