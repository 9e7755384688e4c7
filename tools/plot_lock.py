#!/usr/bin/env python3
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py RESULT.json OUT.png TITLE")
    source, target, title = sys.argv[1:]
    with open(source) as handle:
        result = json.load(handle)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for sign, run in result["runs"].items():
        cycles = range(len(run["errors_ps"]))
        line, = upper.plot(cycles, run["errors_ps"], marker=".", label=f"start {sign}")
        if "model_ps" in run:
            upper.plot(cycles, run["model_ps"], linestyle="--", color=line.get_color(),
                       label=f"model, start {sign}")
        lower.plot(cycles, run["vtune_v"], marker=".", label=f"start {sign}")
    for level in (10, -10):
        upper.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    main()
