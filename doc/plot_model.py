#!/usr/bin/env python3
"""Model plots for the datasheet from the model bench's model_plot.txt."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    population, transistor, fit, runs = [], [], [], []
    for number, line in enumerate(open(path), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "population_us":
                population.append(float(fields[1]))
            elif fields[0] == "transistor_us":
                transistor.append(float(fields[1]))
            elif fields[0] == "fit":
                fit.append((float(fields[1]), float(fields[2])))
            elif fields[0] == "run":
                runs.append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError(fields[0])
        except (ValueError, IndexError) as error:
            sys.exit(f"{path}:{number}: unreadable line ({error})")
    if not population or not transistor or not fit or not runs:
        sys.exit(f"{path}: a section is missing")
    return population, transistor, fit, runs


def main(source, target):
    population, transistor, fit, runs = load(source)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))

    # retention over the population
    finite = sorted(t for t in population if t != float("inf"))
    left.semilogx(finite, [(k + 0.5) / len(population) for k in range(len(finite))], label="model population")
    for t in transistor:
        left.axvline(t, color="tab:red", linestyle="--", label="transistors, nominal cell")
    left.set_xlabel("retention at 85 C (us)")
    left.set_ylabel("cumulative fraction")
    left.legend(fontsize=7)

    # leakage against temperature
    right.semilogy([t for t, _ in fit], [abs(i) * 1e15 for _, i in fit], label="model fit (Arrhenius)")
    right.semilogy([t for t, _ in runs], [abs(i) * 1e15 for _, i in runs], "o", label="block runs")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("leakage into the written '0' (fA)")
    right.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model.py model_plot.txt out.png")
    main(sys.argv[1], sys.argv[2])
