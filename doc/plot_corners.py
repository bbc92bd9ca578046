#!/usr/bin/env python3
"""Plots read access by corner from signoff's values.csv (make corners-plot, after a signoff run)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_results import ResultsError, read_values  # noqa: E402

LIMIT_NS = 8.0


class ValuesError(Exception):
    pass


def read_access(path, row="read_access"):
    """Worst read access in ns of each corner, and the netlist it was measured on."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no such file")
    try:
        values = read_values(path)
    except ResultsError as error:
        raise ValuesError(str(error)) from None
    worst, netlists = {}, set()
    for name, corner, nanoseconds, unit, netlist in values:
        if name != row:
            continue
        if unit != "ns":
            raise ValuesError(f"{path}: {row} in {unit!r}, not ns")
        if not corner:
            raise ValuesError(f"{path}: {row} with no corner")
        worst[corner] = max(worst.get(corner, nanoseconds), nanoseconds)
        netlists.add(netlist)
    if not worst:
        raise ValuesError(f"{path}: no {row} figure")
    return worst, sorted(netlists)


def plot(worst, netlists, source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(worst)
    figure, axis = plt.subplots(figsize=(6.0, 3.2))
    bars = axis.bar(corners, [worst[c] for c in corners], color="tab:blue", width=0.6)
    axis.bar_label(bars, fmt="%.2f", fontsize=8)
    axis.axhline(LIMIT_NS, color="tab:red", linewidth=1.0, linestyle="--", label="limit, 8 ns")
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, LIMIT_NS * 1.15)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(axis="y", alpha=0.3)
    axis.set_title(f"Read access by corner, extracted array, schematic periphery ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_corners.py VALUES_CSV PNG [RUN_NAME]", file=sys.stderr)
        return 2
    try:
        worst, netlists = read_access(argv[1])
    except (OSError, ValuesError) as error:
        print(f"plot_corners: {error}", file=sys.stderr)
        return 1
    plot(worst, netlists, argv[3] if len(argv) == 4 else Path(argv[1]).as_posix(), argv[2])
    for corner, nanoseconds in worst.items():
        print(f"{corner} = {nanoseconds:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
