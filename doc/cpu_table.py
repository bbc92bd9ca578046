#!/usr/bin/env python3
"""Time of every bench run in a sign-off output folder, as the README's CPU table."""
import statistics
import sys
from pathlib import Path


class TableError(Exception):
    pass


def run_folders(output):
    """(group, bench, folder) of every run: the spec rows first, then each fault's rerun."""
    output = Path(output)
    spec = output / "spec"
    if not spec.is_dir():
        raise TableError(f"{output}: no spec folder")
    found = [("spec", bench.name, run) for bench in sorted(spec.iterdir()) if bench.is_dir()
             for run in sorted(bench.iterdir()) if run.is_dir()]
    faults = output / "faults"
    if faults.is_dir():
        for fault in sorted(faults.iterdir()):
            rerun = fault / "run" / "spec"
            if rerun.is_dir():
                found += [(f"fault {fault.name}", bench.name, run) for bench in sorted(rerun.iterdir())
                          if bench.is_dir() for run in sorted(bench.iterdir()) if run.is_dir()]
    if not found:
        raise TableError(f"{output}: no run folders")
    return found


def run_seconds(folder):
    """From the command line that started the run to the last file that it wrote."""
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    if not starts:
        raise TableError(f"{folder}: no command line, so no start time")
    ends = [path.stat().st_mtime for path in folder.rglob("*")
            if path.is_file() and not path.is_symlink() and path.suffix != ".cmd"]
    if not ends:
        raise TableError(f"{folder}: the run wrote nothing")
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise TableError(f"{folder}: last file older than its command line")
    return seconds


def summary(output):
    """Per group and bench: the number of runs, the median and longest run, and their sum, in seconds."""
    times = {}
    for group, bench, folder in run_folders(output):
        times.setdefault((group, bench), []).append(run_seconds(folder))
    return {key: (len(values), statistics.median(values), max(values), sum(values))
            for key, values in times.items()}


def table(output):
    rows = summary(output)
    lines = ["| Run of | Bench | Runs | Median run | Longest run | Sum |", "|---|---|---|---|---|---|"]
    for (group, bench), (count, median, longest, total) in sorted(rows.items(), key=lambda item: -item[1][3]):
        lines.append(f"| {group} | `{bench}` | {count} | {median / 60:.1f} min | {longest / 60:.1f} min | "
                     f"{total / 60:.1f} min |")
    total = sum(row[3] for row in rows.values())
    lines.append(f"\nSum over {sum(row[0] for row in rows.values())} runs: {total / 60:.0f} minutes")
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        raise TableError("usage: cpu_table.py SIGNOFF_OUTPUT_FOLDER ...")
    for output in arguments:
        print(f"{output}\n\n{table(output)}\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
