#!/usr/bin/env python3
"""Writes doc/pumps.rst from the runs of make pumps: charge per access and the rails' highest source impedance."""
import argparse
import re
import sys
from pathlib import Path

ZERO_LIMIT_MV = 150.0
ACCESS_LIMIT_NS = 8.0
CHARGES = ["vbb_write_pc", "vbb_read_pc", "nvpp_write_pc", "nvpp_read_pc"]
RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<params>(?: \w+=\S+)*): (?P<figures>.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


class RunError(Exception):
    pass


def results(path):
    """Each result line of a signoff sim log as (bench, corner, parameters, figures)."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = RESULT.match(line)
        if not match:
            continue
        figures = {}
        for field in match["figures"].split(", "):
            pair = FIGURE.match(field)
            if not pair:
                raise RunError(f"{path}:{number}: unreadable figure {field!r}")
            # a measure that a bench may miss prints none
            if pair[2] == "none":
                figures[pair[1]] = None
                continue
            try:
                figures[pair[1]] = float(pair[2])
            except ValueError as error:
                raise RunError(f"{path}:{number}: figure {field!r} is not a number") from error
        params = {}
        for field in match["params"].split():
            name, value = field.split("=", 1)
            try:
                params[name] = float(value)
            except ValueError as error:
                raise RunError(f"{path}:{number}: parameter {field!r} is not a number") from error
        found.append((match["bench"], match["corner"], params, figures))
    if not found:
        raise RunError(f"{path}: no result line")
    return found


def sweep(paths, bench, corner, parameter, ohms, passes):
    """Figures at every swept resistance, and the highest one below which every run passes."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    path = " and ".join(str(each) for each in paths)
    runs = {}
    found = [result for each in paths for result in results(each)]
    for name, where, params, figures in found:
        if name != bench or where != corner or parameter not in params:
            continue
        if params[parameter] in runs:
            raise RunError(f"{path}: two {bench} runs at {parameter}={params[parameter]:g}")
        runs[params[parameter]] = figures
    missing = [value for value in ohms if value not in runs]
    if missing:
        raise RunError(f"{path}: no {bench} run at {corner} with {parameter}={missing[0]:g}")
    highest = None
    for value in sorted(ohms):
        if not passes(runs[value]):
            break
        highest = value
    return {value: runs[value] for value in sorted(ohms)}, highest


def zero_passes(figures):
    if figures.get("zero_mv") is None:
        raise RunError("a write run printed no zero_mv")
    return figures["zero_mv"] <= ZERO_LIMIT_MV


def read_passes(figures):
    for name in ("access_ns", "bit_errors", "reads"):
        if figures.get(name) is None:
            raise RunError(f"a read run printed no {name}")
    return figures["reads"] > 0 and figures["bit_errors"] == 0 and figures["access_ns"] <= ACCESS_LIMIT_NS


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def charges(path):
    """Charge figures from the ngspice log of the power run, whose result line is too long to print whole."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = PRINTED.match(line.strip())
        if match and match[1] in CHARGES:
            if match[1] in figures:
                raise RunError(f"{path}:{number}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise RunError(f"{path}:{number}: {match[1]} is {match[2]!r}") from error
    missing = [name for name in CHARGES if name not in figures]
    if missing:
        raise RunError(f"{path}: the power run printed no {missing[0]}")
    return figures


def ohm_text(value):
    if value is None:
        return "below the lowest swept"
    return f"{value / 1000:g} kohm" if value >= 1000 else f"{value:g} ohm"


def femto(picocoulombs):
    return f"{picocoulombs * 1000:.4g} fC"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def document(charge, sweeps, ohms, runs):
    lines = ["Charge pumps", "============", "",
             "VBB and NVPP are bench rails today, ideal sources behind 100 ohm each. The charge pumps that",
             "will replace them must deliver the charge of every access at 50 MHz, and their output",
             "impedance must stay below the highest source impedance at which a write and a read still meet",
             "their rows. The figures below come from the runs of ``make pumps``, on the array as extracted",
             "by Magic with the periphery as schematics, and the controller as kit cells in the power run.", "",
             "Charge per access", "-----------------", "",
             "Charge drawn from each rail in each 20 ns access of the ``power`` bench at tt (alternating",
             "writes and reads, 8 of each averaged), 100 ohm on both rails.", ""]
    lines += table(["Rail", "Per write", "Per read", "Run"], [
        [rail.upper(), femto(charge[f"{rail}_write_pc"]), femto(charge[f"{rail}_read_pc"]), runs["power"]]
        for rail in ("vbb", "nvpp")])
    lines += ["", "Highest source impedance", "------------------------", "",
              "Each rail's series resistance is swept over " + ", ".join(ohm_text(v) for v in ohms) + ",",
              "with the other rail at 100 ohm, in one nominal run at each value without mismatch. The",
              "written '0' is taken at fs_cold, where it is highest, and must stay at or below 150 mV. The",
              "read is taken at ss_cold, where read access is slowest, and must return every bit within",
              "8 ns. A rail's highest impedance is the largest swept value at which that run and every run",
              "below it passed, so the pump's output impedance must stay under it. \"or more\" marks the top",
              "of the sweep, where every run passed.", ""]
    def highest_text(value):
        return ohm_text(value) + (" or more" if value == max(ohms) else "")

    rows = []
    for rail in ("vbb", "nvpp"):
        write_runs, write_highest = sweeps[("write", rail)]
        read_runs, read_highest = sweeps[("read", rail)]
        both = None if None in (write_highest, read_highest) else min(write_highest, read_highest)
        rows.append([rail.upper(), highest_text(write_highest), highest_text(read_highest), highest_text(both)])
    lines += table(["Rail", "Written '0', fs_cold", "Read, ss_cold", "Highest for both"], rows)
    lines += ["", "Every run of the sweeps:", ""]
    rows = []
    for rail in ("vbb", "nvpp"):
        write_runs, _ = sweeps[("write", rail)]
        read_runs, _ = sweeps[("read", rail)]
        for value in ohms:
            zero = write_runs[value]["zero_mv"]
            read = read_runs[value]
            rows.append([f"r{rail}", ohm_text(value), f"{zero:.1f} mV", f"{read['access_ns']:.3f} ns",
                         f"{read['bit_errors']:g} of {16 * read['reads']:g}"])
    lines += table(["Swept", "Resistance", "Written '0'", "Read access", "Bit errors"], rows)
    lines += ["", "Runs: written '0' " + runs["write_vbb"] + " and " + runs["write_nvpp"] + ", read "
              + runs["read_vbb"] + " and " + runs["read_nvpp"] + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ohms", required=True, help="swept resistances, with commas")
    for name in ("power", "write-vbb", "write-nvpp", "read-vbb", "read-nvpp"):
        parser.add_argument(f"--{name}", required=True, nargs="+", help="logs of the signoff sim runs")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        ohms = [float(value) for value in args.ohms.split(",")]
        charge = charges(args.power[0])
        sweeps = {}
        for bench, corner, passes in (("write", "fs_cold", zero_passes), ("read", "ss_cold", read_passes)):
            for rail in ("vbb", "nvpp"):
                path = getattr(args, f"{bench}_{rail}")
                sweeps[(bench, rail)] = sweep(path, bench, corner, f"r{rail}", ohms, passes)
        runs = {key: " and ".join(f"``{Path(each).name}``" for each in getattr(args, key)) for key in
                ("power", "write_vbb", "write_nvpp", "read_vbb", "read_nvpp")}
        text = document(charge, sweeps, ohms, runs)
    except (OSError, ValueError, RunError) as error:
        print(f"pumps: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
