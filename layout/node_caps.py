#!/usr/bin/env python3
# ==============================================================================
# node_caps.py   Wiring capacitance and junctions of the ring's nodes
# ==============================================================================
"""Sums, for each ring node and vbn, the extracted wiring capacitance (to
ground and to every other net) and the drain and source junction area and
perimeter that the node carries, in the extracted netlist and in the
schematic. The six ring nodes must agree within SPREAD_LIMIT."""

import argparse
import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The bench of the same name shadows layout/vco.py on a shared path.
_spec = importlib.util.spec_from_file_location("vco_layout", ROOT / "layout" / "vco.py")
vco_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(vco_layout)
LayoutError, flatten, read_subcircuits = vco_layout.LayoutError, vco_layout.flatten, vco_layout.read_subcircuits
RING = ["n1p", "n1n", "n2p", "n2n", "out_p", "out_n"]
NETS = RING + ["vbn"]
SPREAD_LIMIT = 0.05

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}


class CapacitanceError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale letter and F (2.1f, 3e-15F, 0.2pF)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpAFP]?)[fF]?", text)
    if not match:
        raise CapacitanceError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def junctions(devices, nets):
    """{net: [area um2, perimeter um]} of drain and source junctions on each net."""
    found = {net: [0.0, 0.0] for net in nets}
    for terminals, params in devices:
        drain, _, source = terminals[:3]
        count = params.get("m", 1.0)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net in found:
                found[net][0] += count * params.get(area, 0.0)
                found[net][1] += count * params.get(perimeter, 0.0)
    return found


def extracted(text, nets=NETS):
    """{net: wiring fF} and the transistors of an extracted subcircuit."""
    body = re.search(r"^\.subckt\s+vco\s.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise CapacitanceError("no subcircuit vco in the extracted netlist")
    wiring = {net: 0.0 for net in nets}
    devices = []
    capacitors = 0
    for line in body.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise CapacitanceError(f"unparsed capacitor: {line}")
            farads = value(words[3])
            capacitors += 1
            for net in words[1:3]:
                if net.lower() in wiring:
                    wiring[net.lower()] += farads * 1e15
        elif kind == "x" and "fet" in line:
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise CapacitanceError(f"unparsed parameter {word!r} in: {line}")
                key, number = word.split("=", 1)
                params[key.lower()] = value(number)
            devices.append(([net.lower() for net in words[1:5]], params))
    if capacitors == 0:
        raise CapacitanceError("the extracted netlist holds no wiring capacitance")
    if not devices:
        raise CapacitanceError("the extracted netlist holds no transistors")
    missing = [net for net in nets if not any(net in terminals for terminals, _ in devices)]
    if missing:
        raise CapacitanceError(f"no transistor on {', '.join(missing)} in the extracted netlist")
    return wiring, junctions(devices, nets)


def schematic(text, nets=NETS):
    """{net: [area, perimeter]} of the schematic's junctions."""
    try:
        flat = flatten(read_subcircuits(text))
    except LayoutError as error:
        raise CapacitanceError(str(error)) from None
    devices = [(element.nets, element.params) for element in flat.values() if "fet" in element.model]
    return junctions(devices, nets)


def spread(values):
    """Largest over smallest, less one."""
    values = list(values)
    if not values or min(values) <= 0:
        raise CapacitanceError("ring node capacitances must be positive")
    return max(values) / min(values) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", nargs="?", default=str(ROOT / "build/extracted/vco.spice"))
    parser.add_argument("--schematic", default=str(ROOT / "circuits/vco.spice"))
    args = parser.parse_args(argv)
    try:
        wiring, drawn = extracted(pathlib.Path(args.extracted).read_text())
        drawn_schematic = schematic(pathlib.Path(args.schematic).read_text())
    except OSError as error:
        raise SystemExit(f"node_caps: {error}")
    except CapacitanceError as error:
        raise SystemExit(f"node_caps: {error}")

    print("| Net | Wiring (fF) | Junction area, extracted (um2) | schematic (um2) "
          "| Junction perimeter, extracted (um) | schematic (um) |")
    print("|---|---|---|---|---|---|")
    for net in NETS:
        print(f"| {net} | {wiring[net]:.2f} | {drawn[net][0]:.2f} | {drawn_schematic[net][0]:.2f} "
              f"| {drawn[net][1]:.2f} | {drawn_schematic[net][1]:.2f} |")
    ring_spread = spread(wiring[net] for net in RING)
    print(f"ring_spread_pct = {100 * ring_spread:.2f}")
    if ring_spread > SPREAD_LIMIT:
        print(f"node_caps: ring nodes differ by {100 * ring_spread:.1f} %, over {100 * SPREAD_LIMIT:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
