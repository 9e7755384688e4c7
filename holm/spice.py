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


def run(name, body, folder=None, timeout=3600, header=None):
    """Writes NAME.sp from the header and BODY, runs ngspice in batch and returns its log.

    HEADER, a list of lines, stands in for signoff's header and netlist.

    Raises SimulationError on a non-zero exit, an error line or a time-out.
    """
    folder = folder or run_folder()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, name + ".sp")
    lines = [f"* {name}"] + (header_lines() if header is None else header) + [body, ".end", ""]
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


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nom", "high")


def kit_header(process, temp, res, cap, seed=1):
    """Model lines for one process, temperature and passive corner, as signoff writes its header.

    A bench that signoff runs once for every corner (no_corners) has no header of
    its own corner, so it writes one for each corner it runs.
    """
    if process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
        raise SimulationError(f"unknown corner {process}, res {res}, cap {cap}")
    if (res == "nom") != (cap == "nom"):
        raise SimulationError("the kit pairs res and cap: both nominal or neither")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    combined = os.path.join(root, "sky130A", "libs.tech", "combined")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not os.path.isfile(os.path.join(combined, name)):
            raise SimulationError(f"the kit has no {name}")
    lines = [f"* {process}, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(combined, name)}" for name in files]
    lines += [f".option seed={seed} method=trap", f".temp {temp}"]
    return "\n".join(lines)


def cell_netlist(cells, folder):
    """The schematics' netlists (make netlists) as subcircuits in one file, whose path is returned."""
    parts = []
    for cell in cells:
        path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
        if not os.path.isfile(path):
            raise SimulationError(f"missing {path} (make netlists)")
        with open(path) as handle:
            text = handle.read()
        if f"**.subckt {cell} " not in text or "**.ends" not in text:
            raise SimulationError(f"{path} holds no subcircuit {cell}")
        body, header = [], False
        for line in text.splitlines():
            if line.strip().lower() == ".end":
                continue
            if line.startswith("**.subckt"):
                line, header = line[2:], True
            elif header and line.startswith("*+"):
                line = line[1:]
            else:
                header = False
            body.append(line.replace("**.ends", ".ends"))
        parts.append("\n".join(body))
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return path
