#!/usr/bin/env python3
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {
    "oscillator": "oscillator, white",
    "oscillator_flicker": "oscillator, flicker",
    "regulator": "regulator (vosc)",
    "bias": "varactor bias (vvar)",
    "pump": "pump",
    "r1": "R1",
    "reference": "reference floor",
}


def main():
    parser = argparse.ArgumentParser(description="Plot the phase noise by source from phase_noise.json.")
    parser.add_argument("spectrum", help="phase_noise.json written by holm.noise.figures")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that wrote the spectrum, for the title")
    arguments = parser.parse_args()

    with open(arguments.spectrum) as handle:
        data = json.load(handle)
    try:
        frequency = data["frequency_hz"]
        levels = data["dbc_per_hz"]
        jitter = data["jitter_ps"]
        corner = data["corner"]
    except (KeyError, TypeError) as error:
        sys.exit(f"{arguments.spectrum}: missing {error}")
    if "total" not in levels or any(len(values) != len(frequency) for values in levels.values()):
        sys.exit(f"{arguments.spectrum}: every source needs one level a frequency, and a total")

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for name, values in levels.items():
        if name == "total":
            continue
        label = f"{LABELS.get(name, name)} ({jitter[name]:.3f} ps)"
        axes.semilogx(frequency, values, linewidth=1, label=label)
    axes.semilogx(frequency, levels["total"], color="black", linewidth=2,
                  label=f"total ({jitter['total']:.3f} ps rms)")

    axes.set_xlim(frequency[0], frequency[-1])
    top = max(max(values) for values in levels.values())
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlabel("offset from 2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {corner}, estimate from .noise and the impulse sensitivity function\n"
                   f"{arguments.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
