#!/usr/bin/env python3
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    parser = argparse.ArgumentParser(description="Plot the tuning curves of a vco bench run.")
    parser.add_argument("curves", help="vco_curves.json written by the vco bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="Tuning curves")
    parser.add_argument("--run", default="", help="the run that made the curves, printed under the plot")
    arguments = parser.parse_args()

    with open(arguments.curves) as handle:
        curves = json.load(handle)
    if not curves:
        sys.exit(f"{arguments.curves} holds no band")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted(curves, key=int):
        vtune = [point[0] for point in curves[band]]
        frequency = [point[1] for point in curves[band]]
        axes.plot(vtune, frequency, marker=".", markersize=3, linewidth=1, label=f"band {band}")

    # TARGET AND WINDOW
    axes.axhline(2.0, color="grey", linewidth=0.8, linestyle="--")
    for level in (1.95, 2.05):
        axes.axhline(level, color="grey", linewidth=0.5, linestyle=":")
    axes.axvline(0.85, color="grey", linewidth=0.5, linestyle=":")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    if arguments.run:
        figure.text(0.01, 0.01, arguments.run, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1) if arguments.run else None)
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
