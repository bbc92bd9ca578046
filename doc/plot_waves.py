#!/usr/bin/env python3
"""Plots one write and one read of word 15 at tt from the waves bench (make waves)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACES = [
    ("well and word lines", [("v(xcore.bdc)", "BD_C"), ("v(xcore.wwl15)", "WWL15"), ("v(xcore.rwl15)", "RWL15")]),
    ("storage nodes", [("v(xcore.xarray.xr15c00_dn)", "DN bit 0 ('0')"), ("v(xcore.xarray.xr15c01_dn)", "DN bit 1 ('1')")]),
    ("read bitlines and latch", [("v(xcore.rbl0)", "RBL0"), ("v(xcore.rbl1)", "RBL1"), ("v(sae)", "sae")]),
    ("macro pins", [("v(clk)", "clk"), ("v(rdata0)", "rdata[0]"), ("v(rdata1)", "rdata[1]")]),
]


def read(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [[float(field) for field in line.split()] for line in table if line.strip()]
    return {name.lower(): [row[index] for row in rows] for index, name in enumerate(names)}


def main(source, target, start=65.0, stop=115.0):
    waves = read(source)
    time = [t * 1e9 for t in waves["time"]]
    shown = [index for index, t in enumerate(time) if start <= t <= stop]
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(7.5, 7.0))
    for axis, (title, traces) in zip(axes, TRACES):
        for node, label in traces:
            axis.plot([time[i] for i in shown], [waves[node][i] for i in shown], label=label, linewidth=1.0)
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9, loc="left")
        axis.legend(fontsize=7, loc="right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Write of 0x5A5A to word 15, then its read, tt schematic (waves bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
