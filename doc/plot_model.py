#!/usr/bin/env python3
"""Model plots for the datasheet from the model bench's model_plot.txt."""
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    sections = {"population_us": [], "transistor_us": [], "written_mv": [], "fit": [], "run": [], "law": []}
    sizes = {"population_us": 2, "transistor_us": 1, "written_mv": 1, "fit": 2, "run": 2, "law": 3}
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in sections or len(fields) != sizes[fields[0]] + 1:
            sys.exit(f"{path}:{number}: unreadable line")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            sys.exit(f"{path}:{number}: unreadable line ({error})")
        sections[fields[0]].append(values if len(values) > 1 else values[0])
    missing = [name for name, values in sections.items() if not values]
    if missing:
        sys.exit(f"{path}: no {', '.join(missing)}")
    return sections


def main(source, target, title):
    data = load(source)
    figure, (left, middle, right, law) = plt.subplots(1, 4, figsize=(13, 3.2))

    # retention over the population
    finite = [(t, f) for t, f in data["population_us"] if math.isfinite(t)]
    left.semilogy([t for t, _ in finite], [f for _, f in finite], label="model population")
    for t in data["transistor_us"]:
        left.axvline(t, color="tab:red", linestyle="--", label="transistors, nominal array")
    left.set_xlabel("retention at 85 C (us)")
    left.set_ylabel("cumulative fraction")
    left.legend(fontsize=7)

    # leakage against temperature
    middle.semilogy([t for t, _ in data["fit"]], [abs(i) * 1e15 for _, i in data["fit"]], label="model (Arrhenius)")
    middle.semilogy([t for t, _ in data["run"]], [abs(i) * 1e15 for _, i in data["run"]], "o", label="block runs")
    middle.set_xlabel("temperature (C)")
    middle.set_ylabel("leakage into the written '0' (fA)")
    middle.legend(fontsize=7)

    # written levels over mismatch and kT/C
    right.hist(data["written_mv"], bins=30)
    right.set_xlabel("modelled '0' at the hold's start (mV)")
    right.set_ylabel("cells")

    # retention against the write device's offset
    law.semilogy([o for o, _, _ in data["law"]], [r for _, r, _ in data["law"]], label="model's law (WWL sweep)")
    law.semilogy([o for o, _, _ in data["law"]], [r for _, _, r in data["law"]], "o", markersize=3,
                 label="fixture, delvto shifted")
    law.set_xlabel("write device |Vt| offset (mV)")
    law.set_ylabel("retention ratio")
    law.legend(fontsize=7)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_model.py model_plot.txt out.png title")
    main(*sys.argv[1:])
