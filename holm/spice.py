"""Runs ngspice decks for the command benches and reads their tables back."""
import os
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, or typical when run by hand."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "lscale": float(os.environ.get("SIGNOFF_LSCALE", "1.0")),
    }


# Variables that signoff exports to every command bench it runs, in sign-off
# and in signoff sim alike, and that a bench run by hand needs not set.
SIGNOFF_MARKS = ("SIGNOFF_PROCESS", "SIGNOFF_SEED")


def run_by_signoff():
    return any(name in os.environ for name in SIGNOFF_MARKS)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "run")
    os.makedirs(folder, exist_ok=True)
    return folder


def header_lines():
    """The corner's model header and the cells' netlist, as signoff hands them over."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"missing {path}")
    return [f".include {header}", f".include {netlist}"]


def run(name, body, folder=None, timeout=3600):
    """Writes NAME.sp from the header and BODY, runs ngspice in batch and returns its log.

    Raises SimulationError on a non-zero exit, an error line or a time-out.
    """
    folder = folder or run_folder()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    lines = [f"* {name}"] + header_lines() + [body, ".end", ""]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    log_path = os.path.join(folder, name + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {' | '.join(bad[:3])}; see {log_path}")
    return log


def read_table(path):
    """Reads a wrdata file: pairs of columns, time then value, for each vector."""
    if not os.path.isfile(path):
        raise SimulationError(f"missing table {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"empty table {path}")
    # Event-driven steps repeat a time point; keep the last value at each time.
    time = data[:, 0]
    keep = np.append(time[1:] != time[:-1], True)
    data = data[keep]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"time runs backwards in {path}")
    return data[:, 0], data[:, 1::2]
