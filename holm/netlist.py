"""Parallel devices of an extracted netlist merged into one instance each."""
import sys
from collections import OrderedDict

# Magic writes every finger of a kit device as its own instance. A group of
# fingers with the same terminals and size is one instance with m = count,
# which ngspice evaluates once. The kit's MOSFET and MIM models honour m; its
# poly resistors ignore both m and mult, so they stay one instance a finger.
JUNCTION = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def mergeable(model):
    return model.startswith("sky130_fd_pr__") and "__res_" not in model


def parse(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    if len(nodes) < 3:
        raise NetlistError(f"too few nodes: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"already multiplied: {line}")
    return words[0], nodes[:-1], nodes[-1], parameters


def merge_lines(lines):
    """Lines of a flat netlist with the fingers of each subcircuit merged."""
    merged, groups, inside = [], OrderedDict(), False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside, groups = True, OrderedDict()
            merged.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            merged.extend(emit(group) for group in groups.values())
            inside = False
            merged.append(line)
            continue
        if not inside or not words or words[0][0] not in "Xx":
            merged.append(line)
            continue
        name, nodes, model, parameters = parse(line)
        if not mergeable(model):
            merged.append(line)
            continue
        areas = {key: number(parameters.pop(key)) for key in JUNCTION if key in parameters}
        size = tuple(parameters.items())
        if areas:
            if len(nodes) != 4 or len(areas) != 4:
                raise NetlistError(f"a MOSFET needs four nodes and ad, pd, as, ps: {line}")
            drain, gate, source, bulk = nodes
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, bulk, size)
            group = groups.setdefault(key, {"name": name, "model": model, "nodes": [ends[0], gate, ends[1], bulk],
                                            "size": size, "count": 0, "area": [[0.0, 0.0], [0.0, 0.0]]})
            # drain and source are the same to a symmetric device, so each
            # junction's area goes with its node (a varactor has both on one)
            drain_end, source_end = (0, 1) if (drain, source) == ends else (1, 0)
            group["area"][drain_end][0] += areas["ad"]
            group["area"][drain_end][1] += areas["pd"]
            group["area"][source_end][0] += areas["as"]
            group["area"][source_end][1] += areas["ps"]
        else:
            key = (model, tuple(nodes), size)
            group = groups.setdefault(key, {"name": name, "model": model, "nodes": nodes, "size": size,
                                            "count": 0, "area": None})
        group["count"] += 1
    if inside:
        raise NetlistError(".subckt without .ends")
    return merged


def emit(group):
    count = group["count"]
    words = [group["name"], *group["nodes"], group["model"]]
    if group["area"] is not None:
        # ngspice's m multiplies the areas too, so each finger carries the mean
        drain_area, drain_perimeter = (value / count for value in group["area"][0])
        source_area, source_perimeter = (value / count for value in group["area"][1])
        words += [f"ad={drain_area:.6g}", f"pd={drain_perimeter:.6g}",
                  f"as={source_area:.6g}", f"ps={source_perimeter:.6g}"]
    words += [f"{key}={value}" for key, value in group["size"]]
    if count > 1:
        words.append(f"m={count}")
    return " ".join(words)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m holm.netlist EXTRACTED.spice MERGED.spice")
    source, target = arguments
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    merged = merge_lines(lines)
    header = ["* generated by holm/netlist.py from " + source + ": parallel fingers merged with m"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + merged) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        print(f"netlist merge failed: {error}", file=sys.stderr)
        sys.exit(1)
