#!/usr/bin/env python3
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_settling.py SETTLING.json OUT.png TITLE")
    source, target, title = sys.argv[1:]
    with open(source) as handle:
        record = json.load(handle)
    if not record.get("runs"):
        raise SystemExit(f"{source} holds no settling runs")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for run in record["runs"]:
        label = f"{run['point']} edge ({run['vtune_lock']:.2f} V), {run['start']} start"
        cycles = range(len(run["errors_ps"]))
        line, = upper.plot(cycles, run["errors_ps"], marker=".", label=label)
        upper.plot(cycles, run["model_ps"], color=line.get_color(), linestyle=":", linewidth=1)
        lower.plot(cycles, run["vtune_v"], marker=".", color=line.get_color())
    for level in (10, -10):
        upper.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylim(-45, 45)
    upper.set_ylabel("phase error (ps)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("reference cycle")
    lower.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    main()
