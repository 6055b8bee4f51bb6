#!/usr/bin/env python3
# ==============================================================================
# reduce.py   Merge parallel fingers of an extracted netlist
# ==============================================================================
"""Magic writes one instance a finger, so a 40-finger device costs ngspice 40
model evaluations. Fingers of one model and size that share gate, bulk and the
two diffusion nets become one instance with m, and their junction areas and
perimeters are averaged side by side. Every other line is kept as written."""

import sys
from collections import OrderedDict

MOS_SIDES = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}


class NetlistError(ValueError):
    pass


def parse_mos(line):
    """Nets, model and parameters of a kit transistor line, or None for other lines."""
    parts = line.split()
    if not parts or parts[0][0].lower() != "x" or len(parts) < 6:
        return None
    model = parts[5]
    if not (model.startswith("sky130_fd_pr__") and "fet" in model):
        return None
    params = {}
    for item in parts[6:]:
        if "=" not in item:
            raise NetlistError(f"unparsed parameter {item!r} in: {line.strip()}")
        key, value = item.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"non-numeric {key} in: {line.strip()}") from None
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if params.get("m", 1) != 1:
        raise NetlistError(f"already multiplied: {line.strip()}")
    drain, gate, source, bulk = parts[1:5]
    return parts[0], (drain, gate, source, bulk), model, params


def reduce(lines):
    """Lines of one subcircuit with parallel fingers merged, and the counts before and after."""
    groups = OrderedDict()
    order = []
    for line in lines:
        found = parse_mos(line)
        if found is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        first, second = sorted((drain, source))
        key = (model, params["w"], params["l"], first, second, gate, bulk)
        swapped = drain != first
        sides = {"d": "s" if swapped else "d", "s": "d" if swapped else "s"}
        if key not in groups:
            groups[key] = {"name": name, "fingers": []}
            order.append(key)
        groups[key]["fingers"].append({f"{kind}{sides[side]}": params[f"{kind}{side}"]
                                       for side in "ds" for kind in "ap"})
    out = []
    for item in order:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        model, w, l, first, second, gate, bulk = item
        fingers = groups[item]["fingers"]
        count = len(fingers)
        mean = {key: sum(f[key] for f in fingers) / count for key in ("ad", "as", "pd", "ps")}
        text = (f"{groups[item]['name']} {first} {gate} {second} {bulk} {model}"
                f" ad={mean['ad']:.6g} pd={mean['pd']:.6g} as={mean['as']:.6g} ps={mean['ps']:.6g}"
                f" w={w:g} l={l:g}")
        if count > 1:
            text += f" m={count}"
        out.append(text + "\n")
    before = sum(len(g["fingers"]) for g in groups.values())
    return out, before, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce.py EXTRACTED.spice OUT.spice")
    source, target = argv[1], argv[2]
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"reduce: {source} holds no subcircuit")
    reduced, before, after = reduce(lines)
    header = f"* parallel fingers merged by layout/reduce.py from {source}\n"
    with open(target, "w") as handle:
        handle.write(header + "".join(reduced))
    print(f"reduce: {source}: {before} transistors in {after} instances")


if __name__ == "__main__":
    main(sys.argv)
