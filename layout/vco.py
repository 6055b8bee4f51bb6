# ==============================================================================
# vco.py   Drawn ring oscillator with its band banks and replica bias
# ==============================================================================
"""One NMOS row over a vss ptap rail and one PMOS row under a vdd ntap rail,
with a met1 track channel between them, as in pfd.py. Every size comes from
circuits/vco.spice when the script runs.

The ring is drawn as two groups of three slices, one group for each cycle
of its nodes (n1p, n2n, out_p and n1n, n2p, out_n), in which each node
drives a gate in the next slice. A slice starts with its node's core
(input device, loads, park device and strap) and goes on with its bank's
switches and pull-ups, with the capacitors in a row under the vss rail.
Each ring track ends at its group's last core, so the six are alike and
none runs the whole ring. A node's top plates join on a met4 bar, and the
strap from the bar crosses its track and brings the node out at the
cell's bottom edge. The tails and the bias follow the two groups.
"""

import math
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import ENDCAP, GATE_BAR_HEIGHT, LABEL_PURPOSE, LAYERS, box, label, mos, snap, tap  # noqa: E402
from passives import CAPM_MARGIN, MET3_CLEARANCE, mim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits/vco.spice"
OUTPUT = ROOT / "build/gds/vco.gds"

# ------------------------------------------------------------------ floorplan (um)
N_FINGER   = 2.00    # widest NMOS finger
P_FINGER   = 3.00    # widest PMOS finger
GAP        = 1.30    # slot to slot; holds the NMOS and the PMOS gate column
GATE_N     = 0.45    # NMOS gate column, left of its slot
GATE_P     = 1.05    # PMOS gate column, left of its slot
RAIL       = 0.60    # height of the vss and vdd tap rails
RAIL_CLEAR = 0.45    # vss rail to the lowest NMOS diffusion
BAR_TRACK  = 0.465   # gate bar to the nearest track
PITCH      = 0.40
TRACK_GAP  = 0.60    # between two nets that share a track
WELL_EDGE  = 0.20
MIM_DROP   = 1.50    # vss rail to the tops of the capacitors
BAR_DROP   = 1.00    # lowest capacitor to the met4 bar of its node
STRAP      = 1.00    # met4 strap and bar width
DROP       = 0.40    # met3 from a bottom plate to its switch
MET2_SPACE = 0.14    # rule m2.2
EDGE       = 0.80    # rails past the end slots
PARK_SPAN  = 0.87    # park device's slot, kept on the n side too so that the slices match

RAILS = ("vdd", "vss")
RING = ["n1p", "n1n", "n2p", "n2n", "out_p", "out_n"]
GROUPS = [("n1p", "n2n", "out_p"), ("n1n", "n2p", "out_n")]
PORTS = ["vdd", "vss", "vctrl", "band3", "band2", "band1", "band0", "en", "ib_vco"] + RING
LABELLED = ["vbn", "en_b", "atail", "asrc", "amir", "rep", "rtail"]

# Tracks that run the whole ring, and the ring's own tracks, which end at
# their group's last core. The two groups share the ring's three tracks. The
# ring nodes lie between vbn and en, both static, so that the outer two
# see the same neighbours as the middle one. Two empty tracks between ring
# nodes cut their coupling, which at the plain pitch was a third of each
# node's wiring capacitance.
BANDS = ["band3", "band2", "band1", "band0"]
MIDDLE = BANDS + ["vbn"] + RING + ["en"]
RING_SPACE = 2


class LayoutError(ValueError):
    pass


# ==============================================================================
# Netlist
# ==============================================================================
class Element:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params


def read_subcircuits(text):
    """{name: (ports, [(instance, nets, model, params)])} of a SPICE file."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:]], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            positional = [w.lower() for w in words[1:] if "=" not in w]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        params[key.lower()] = float(value)
                    except ValueError:
                        raise LayoutError(f"unparsed parameter {word!r} in: {line}") from None
            cells[current][1].append((head, positional[:-1], positional[-1], params))
        elif current is not None:
            raise LayoutError(f"unparsed line in {current}: {line}")
    return cells


def flatten(cells, top="vco"):
    """{name: Element} of every kit device under top, one per unit of m, named
    instance.device, with inner nets named instance.net."""
    flat = {}

    def walk(cell, prefix, mapping):
        ports, instances = cells[cell]
        for name, nets, model, params in instances:
            full = f"{prefix}{name}"
            local = [mapping.get(net, f"{prefix}{net}" if prefix else net) for net in nets]
            if model in cells:
                sub_ports = cells[model][0]
                if len(sub_ports) != len(local):
                    raise LayoutError(f"{full} has {len(local)} nets for {len(sub_ports)} ports of {model}")
                walk(model, f"{full}.", dict(zip(sub_ports, local)))
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise LayoutError(f"{full}: unknown model or subcircuit {model}")
            count = params.pop("m", 1)
            if count != int(count) or count < 1:
                raise LayoutError(f"{full}: m={count} is not a whole count")
            count = int(count)
            for unit in range(count):
                key = full if count == 1 else f"{full}#{unit + 1}"
                flat[key] = Element(key, local, model.replace("sky130_fd_pr__", ""), params)

    if top not in cells:
        raise LayoutError(f"no subcircuit {top}")
    walk(top, "", {})
    return flat


# ==============================================================================
# Floorplan
# ==============================================================================
class Devices:
    """The flat netlist, handed out once a device."""

    def __init__(self, flat):
        self.flat = flat
        self.used = set()

    def take(self, name):
        if name not in self.flat:
            raise LayoutError(f"the floorplan places {name}, which circuits/vco.spice lacks")
        if name in self.used:
            raise LayoutError(f"{name} is placed twice")
        self.used.add(name)
        return self.flat[name]

    def units(self, name):
        found = sorted((key for key in self.flat if key == name or key.startswith(name + "#")),
                       key=lambda key: int(key.split("#")[1]) if "#" in key else 0)
        if not found:
            raise LayoutError(f"circuits/vco.spice has no {name}")
        return [self.take(key) for key in found]

    def check(self):
        left = sorted(set(self.flat) - self.used)
        if left:
            raise LayoutError(f"devices of circuits/vco.spice not placed: {', '.join(left)}")


class Slot:
    def __init__(self, nmos=None, pmos=None, cap=None, kind="device", node=None):
        self.nmos = nmos
        self.pmos = pmos
        self.cap = cap            # the bank capacitor drawn under this slot
        self.kind = kind
        self.node = node
        self.left = None


def stage_of(node):
    """Stage and side of a ring node (out_p is stage xs3, side p)."""
    stem, side = (node[:-2], node[-1]) if node.startswith("out") else (node[:-1], node[-1])
    return {"n1": "xs1", "n2": "xs2", "out": "xs3"}[stem], side


def bank_bits(devices, node):
    bits = sorted({int(key.split(".xcap")[1].split("#")[0]) for key in devices.flat
                   if key.startswith(f"xb_{node}.xcap")}, reverse=True)
    if not bits:
        raise LayoutError(f"circuits/vco.spice has no bank capacitor on {node}")
    return bits


def ring_slices(devices):
    """Two groups of three slices, one a ring node, then the three tails.
    The tails stand outside the groups so that the ring's tracks are short."""
    slots = []
    groups = []
    for group in GROUPS:
        members = []
        for node in group:
            stage, side = stage_of(node)
            driver = "xin_n" if side == "p" else "xin_p"
            park = f"xpark_{node}"
            fixed = f"xb_{node}.xfix"
            members += [
                Slot(devices.take(f"{stage}.{driver}"), devices.take(f"{stage}.xd{side}"), node=node),
                Slot(None, devices.take(f"{stage}.xc{side}"), node=node),
                Slot(None, devices.take(park) if park in devices.flat else None,
                     devices.take(fixed) if fixed in devices.flat else None, kind="strap", node=node),
            ]
            for bit in bank_bits(devices, node):
                members.append(Slot(devices.take(f"xb_{node}.xsw{bit}"), devices.take(f"xb_{node}.xpu{bit}"),
                                    devices.take(f"xb_{node}.xcap{bit}"), kind="bank", node=node))
        groups.append((group, members))
        slots += members
    tails = [Slot(nmos=devices.take(f"{stage}.xtail")) for stage in ("xs1", "xs2", "xs3")]
    return slots + tails, groups


def bias_slots(devices):
    """Enable, bias input, replica amplifier and replica half cell."""
    take = devices.take
    slots = [
        Slot(take("xenn"), take("xenp")),
        Slot(take("xvboff"), take("xmten")),
        Slot(take("xa3"), take("xib")),
        Slot(take("xa4"), take("xmt")),
        Slot(None, take("xa1")),
        Slot(None, take("xa2")),
    ]
    for pair in (("xrin", "xrd"), ("xrt", "xrc")):
        for nmos, pmos in zip(devices.units(pair[0]), devices.units(pair[1])):
            slots.append(Slot(nmos, pmos))
    return slots


# ==============================================================================
# Devices
# ==============================================================================
def fingers(element, widest):
    """Finger count and finger width of a device no wider than widest a finger."""
    w = element.params["w"]
    count = max(1, math.ceil(w / widest - 1e-9))
    return count, snap(w / count)


def footprint(element, widest):
    if element is None:
        return 0.0
    count, _ = fingers(element, widest)
    return 0.36 * (count + 1) + snap(element.params["l"]) * count


def switch_offset(slot, net):
    """Slot's left edge to the centre of its switch's first strip on net."""
    count, _ = fingers(slot.nmos, N_FINGER)
    drain, _, source, _ = slot.nmos.nets
    for index in range(count + 1):
        if (drain if index % 2 else source) == net:
            return 0.18 + index * (0.36 + snap(slot.nmos.params["l"]))
    raise LayoutError(f"{slot.nmos.name} has no strip on {net}")


def plate_width(element):
    return 0.0 if element is None else snap(element.params["w"]) + 2 * CAPM_MARGIN


class Pin:
    def __init__(self, net, x, y, side, full=False):
        self.net = net
        self.x = x
        self.y = y                # pad centre, on the row's side of the channel
        self.side = side          # "n" from below, "p" from above
        self.full = full          # a rail gate that crosses the whole channel


# ==============================================================================
# Drawing
# ==============================================================================
class Drawing:
    def __init__(self, schematic=SCHEMATIC):
        cells = read_subcircuits(pathlib.Path(schematic).read_text())
        self.devices = Devices(flatten(cells))
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("vco")
        self.pins = []
        self.rail_strips = []
        self.rail_gates = []
        self.drops = []           # (x, strip) of each switch that meets a bottom plate
        self.straps = {}          # node: x

        ring, groups = ring_slices(self.devices)
        self.slots = ring + bias_slots(self.devices)
        self.devices.check()
        self.groups = groups

    # ------------------------------------------------------------------ rows
    def geometry(self):
        self.n_top = RAIL + RAIL_CLEAR + N_FINGER
        self.n_bar = self.n_top + 0.25 + GATE_BAR_HEIGHT / 2

    def via1(self, x, y, met1_across=False):
        box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(self.cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        if met1_across:
            box(self.cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def place_slots(self):
        """Slots left to right, each as wide as its transistors. A capacitor
        may lie under its neighbours, but must cover its switch's strip (or
        the strap, for the fixed one) and clear the last capacitor's plate."""
        x = GAP + EDGE
        plate_edge = -math.inf
        for slot in self.slots:
            left = snap(x)
            span = max(footprint(slot.nmos, N_FINGER), footprint(slot.pmos, P_FINGER))
            if slot.kind == "strap":
                span = max(span, PARK_SPAN) + 2 * STRAP + 1.0
            if slot.cap is not None:
                width = plate_width(slot.cap)
                if slot.kind == "strap":
                    anchor, margin = span - STRAP / 2 - 0.5, STRAP / 2 + 0.1
                else:
                    anchor, margin = switch_offset(slot, slot.cap.nets[1]), DROP / 2 + 0.1
                left = snap(max(left, plate_edge - anchor + margin))
                slot.cap_left = snap(max(plate_edge, left + anchor + margin - width))
                plate_edge = slot.cap_left + width + MET3_CLEARANCE
            elif slot.kind == "strap":
                plate_edge = max(plate_edge, left + span - 0.5 + 0.3)
            slot.left = left
            slot.right = snap(left + span)
            x = slot.right + GAP
        self.right = x - GAP
        self.ring_left = self.groups[0][1][0].left
        self.ring_right = self.groups[-1][1][-1].right

        # Ring tracks from the group's first slot to its last strap
        self.ring_span = {}
        for group, members in self.groups:
            last = [slot for slot in members if slot.kind == "strap"][-1]
            for node in group:
                self.ring_span[node] = (members[0].left - GATE_P, snap(last.right - STRAP / 2 - 0.5))

    def draw_nmos(self, element, x):
        count, width = fingers(element, N_FINGER)
        drawn = mos(self.cell, element.model, width, element.params["l"], count, x,
                    self.n_top - width - ENDCAP, "top")
        self.connect_strips(element, drawn, "vss", "n")
        self.gate(drawn.gate_bar, element.nets[1], x - GATE_N, "n")
        return drawn

    def draw_pmos(self, element, x):
        count, width = fingers(element, P_FINGER)
        drawn = mos(self.cell, element.model, width, element.params["l"], count, x,
                    self.p_bar - GATE_BAR_HEIGHT / 2, "bottom")
        self.connect_strips(element, drawn, "vdd", "p")
        self.gate(drawn.gate_bar, element.nets[1], x - GATE_P, "p")
        return drawn

    def connect_strips(self, element, drawn, rail, row):
        """Source and drain strips alternate. A strip on the row's rail joins
        the rail's strap; any other gets a via pad and a pin at its end on the
        gate bar's side (the top of an NMOS strip, the bottom of a PMOS one)."""
        drain, _, source, _ = element.nets
        for index, strip in enumerate(drawn.strips):
            net = drain if index % 2 else source
            if net in RAILS:
                if net != rail:
                    raise LayoutError(f"{element.name}: {row.upper()}MOS strip on {net}")
                self.rail_strips.append((strip, net))
            else:
                pad_y = strip.top - 0.16 if row == "n" else strip.bottom + 0.16
                self.via1(strip.center().x, pad_y)
                self.pins.append(Pin(net, strip.center().x, pad_y, row))

    def gate(self, bar, net, x, side):
        box(self.cell, "met1", x - 0.16, bar.bottom, bar.left, bar.top)
        y = bar.center().y
        self.via1(x, y)
        if net in RAILS:
            self.rail_gates.append((x, y, net))
        else:
            self.pins.append(Pin(net, x, y, side))

    # ------------------------------------------------------------------ tracks
    def assign_tracks(self):
        """Track of every net: NMOS-only nets low in the channel, PMOS-only
        nets high, and the rest between, with the ring's tracks in the middle."""
        spans = {}
        sides = {}
        for pin in self.pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
            sides.setdefault(pin.net, set()).add(pin.side)
        for net in MIDDLE:
            if net not in spans:
                raise LayoutError(f"no pin of {net}")
            low, high = spans[net]
            if net in self.ring_span:
                left, right = self.ring_span[net]
                if low < left - 1e-6 or high > right + 1e-6:
                    raise LayoutError(f"{net} has a pin beyond its group's last core")
                spans[net] = (left, right)
            else:
                spans[net] = (min(low, self.ring_left), max(high, self.ring_right))

        def pack(nets):
            tracks = []
            for net in sorted(nets, key=lambda n: (spans[n][0], n)):
                for track in tracks:
                    if track[-1][1] + TRACK_GAP < spans[net][0]:
                        track.append((net, spans[net][1]))
                        break
                else:
                    tracks.append([(net, spans[net][1])])
            return [[net for net, _ in track] for track in tracks]

        free = [n for n in spans if n not in MIDDLE]
        lower = pack([n for n in free if sides[n] == {"n"}])
        upper = pack([n for n in free if sides[n] == {"p"}])
        both = [n for n in free if sides[n] == {"n", "p"}]
        middle = [[net] for net in BANDS + ["vbn"]]
        for row in list(zip(*(group for group, _ in self.groups))) + [("en",)]:
            middle += [[]] * RING_SPACE + [list(row)]
        middle += pack(both)
        order = lower + middle + upper
        self.spans = spans
        self.track_of = {net: index for index, track in enumerate(order) for net in track}
        self.track_count = len(order)

        self.track_0 = self.n_bar + BAR_TRACK
        self.p_bar = self.track_0 + PITCH * (self.track_count - 1) + BAR_TRACK
        self.p_bottom = self.p_bar + GATE_BAR_HEIGHT / 2 + 0.25
        self.vdd_rail = self.p_bottom + P_FINGER + RAIL_CLEAR

    def track_y(self, net):
        return self.track_0 + PITCH * self.track_of[net]

    def check_crossings(self):
        """Two jumpers of other nets at one x must not meet in the channel."""
        lows = [pin for pin in self.pins if pin.side == "n"]
        highs = [pin for pin in self.pins if pin.side == "p"]
        for low in lows:
            for high in highs:
                if low.net == high.net or abs(low.x - high.x) >= 0.40:
                    continue
                if self.track_y(high.net) - self.track_y(low.net) < 2 * PITCH - 1e-6:
                    raise LayoutError(f"jumpers of {low.net} and {high.net} meet at x = {low.x:.2f}")

    # ------------------------------------------------------------------ wiring
    def channel(self):
        """Jumpers to the tracks. Pins of one net closer than a via pitch share
        one via on the track."""
        cell = self.cell
        vias = {}
        for pin in self.pins:
            track = self.track_y(pin.net)
            box(cell, "met2", pin.x - 0.13, min(pin.y, track) - 0.16, pin.x + 0.13, max(pin.y, track) + 0.16)
            placed = vias.setdefault(pin.net, [])
            near = [x for x in placed if abs(x - pin.x) < 0.40]
            if near:
                box(cell, "met2", min(near[0], pin.x) - 0.13, track - 0.16, max(near[0], pin.x) + 0.13, track + 0.16)
                continue
            placed.append(pin.x)
            self.via1(pin.x, track, met1_across=True)
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            box(cell, "met1", low - 0.16, y - 0.13, high + 0.16, y + 0.13)

    def rails(self):
        cell = self.cell
        left, right = EDGE, self.right + EDGE
        tap(cell, "ptap", left, 0.0, right, RAIL)
        tap(cell, "ntap", left, self.vdd_rail, right, self.vdd_rail + RAIL)
        box(cell, "nwell", left - WELL_EDGE, self.p_bottom - WELL_EDGE, right + WELL_EDGE,
            self.vdd_rail + RAIL + WELL_EDGE)
        for strip, net in self.rail_strips:
            if net == "vss":
                box(cell, "met1", strip.left, RAIL - 0.1, strip.right, strip.bottom + 0.1)
            else:
                box(cell, "met1", strip.left, strip.top - 0.1, strip.right, self.vdd_rail + 0.1)

        # Gates tied to a rail cross the channel and the other row in their column.
        for x, y, net in self.rail_gates:
            rail_y = RAIL / 2 if net == "vss" else self.vdd_rail + RAIL / 2
            box(cell, "met2", x - 0.13, min(y, rail_y) - 0.16, x + 0.13, max(y, rail_y) + 0.16)
            self.via1(x, rail_y)

    def stack(self, x, y, lower, upper):
        """Cuts at (x, y) from lower up to upper metal, with pads between."""
        order = ["met1", "met2", "met3", "met4"]
        cuts = {"met1": ("via", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20)}
        for level in order[order.index(lower):order.index(upper)]:
            cut, size = cuts[level]
            half = size / 2
            box(self.cell, cut, x - half, y - half, x + half, y + half)
        for level in order[order.index(lower) + 1:order.index(upper) + 1]:
            half = 0.25 if level == "met3" else 0.20
            box(self.cell, level, x - half, y - half, x + half, y + half)

    def banks(self):
        """Capacitors under the vss rail, tops aligned, each bottom plate
        brought straight up in met3 to its switch, and each node's top plates
        joined on its bar below them."""
        cell = self.cell
        top = -MIM_DROP
        by_node = {}
        for slot in self.slots:
            if slot.cap is None:
                continue
            element = slot.cap
            w, l = element.params["w"], element.params["l"]
            height = snap(l) + 2 * CAPM_MARGIN
            device = mim(cell, l, w, slot.cap_left, top - height, column=True)
            by_node.setdefault(slot.node, []).append((slot, device))
            top_net, bottom_net = element.nets[:2]
            if top_net != slot.node:
                raise LayoutError(f"{element.name}: top plate on {top_net}, not {slot.node}")
            plate = device.bottom
            if bottom_net == "vss":
                x = plate.left + 0.4
                box(cell, "met3", x - DROP / 2, plate.top - 0.1, x + DROP / 2, RAIL / 2 + 0.2)
                self.stack(x, RAIL / 2, "met1", "met3")
            else:
                switch = slot.nmos
                if switch is None or bottom_net not in switch.nets[:3:2]:
                    raise LayoutError(f"{element.name}: bottom plate {bottom_net} meets no switch in its slot")
                strip = self.switch_strip(slot, bottom_net)
                x = strip.center().x
                y = strip.bottom + 0.16
                box(cell, "met3", x - DROP / 2, plate.top - 0.1, x + DROP / 2, y + 0.2)
                self.stack(x, y, "met1", "met3")
                self.join_pad(x, y + 0.20, bottom_net)

        lowest = min(device.bottom.bottom for items in by_node.values() for _, device in items)
        self.bar_y = lowest - BAR_DROP - STRAP / 2
        for group, members in self.groups:
            for node in group:
                strap = next(slot for slot in members if slot.kind == "strap" and slot.node == node)
                x = snap(strap.right - STRAP / 2 - 0.5)
                left = min([x - STRAP / 2] + [device.top.center().x - 0.3 for _, device in by_node[node]])
                right = max([x + STRAP / 2] + [device.top.center().x + 0.3 for _, device in by_node[node]])
                box(cell, "met4", left, self.bar_y - STRAP / 2, right, self.bar_y + STRAP / 2)
                for slot, device in by_node[node]:
                    middle = device.top.center().x
                    if slot is strap:
                        box(cell, "met4", middle - 0.3, device.top.bottom, x, device.top.bottom + 0.6)
                        continue
                    box(cell, "met4", middle - 0.3, self.bar_y, middle + 0.3, device.top.bottom + 0.3)
                self.straps[node] = x

    def join_pad(self, x, pad_top, net):
        """On a short switch strip the jumper of its own pin starts less than
        a met2 space above the stack's pad: fill the gap, rule m2.2."""
        for pin in self.pins:
            if pin.net != net or abs(pin.x - x) > 1e-6:
                continue
            gap = pin.y - 0.16 - pad_top
            if 0 < gap < MET2_SPACE:
                box(self.cell, "met2", x - 0.13, pad_top - 0.1, x + 0.13, pin.y)

    def switch_strip(self, slot, net):
        strips = self.strips[slot.nmos.name]
        drain, _, source, _ = slot.nmos.nets
        for index, strip in enumerate(strips):
            if (drain if index % 2 else source) == net:
                return strip
        raise LayoutError(f"{slot.nmos.name} has no strip on {net}")

    def ports(self):
        cell = self.cell
        for node in RING:
            x = self.straps[node]
            track = self.track_y(node)
            box(cell, "met4", x - STRAP / 2, self.bar_y - STRAP / 2, x + STRAP / 2, track + 0.2)
            self.stack(x, track, "met1", "met4")
            label(cell, "met4", node, x, self.bar_y - STRAP / 2 + 0.1)
        for net in ["vctrl", "en", "ib_vco"] + BANDS + LABELLED:
            if net not in self.spans:
                raise LayoutError(f"no track for {net}")
            low, _ = self.spans[net]
            if net in PORTS:
                label(cell, "met1", net, low, self.track_y(net))
            else:
                text = db.DText(net, snap(low), snap(self.track_y(net)))
                cell.shapes(self.layout.layer(LAYERS["met1"][0], LABEL_PURPOSE)).insert(text)
        label(cell, "met1", "vss", EDGE + 0.3, RAIL / 2)
        label(cell, "met1", "vdd", EDGE + 0.3, self.vdd_rail + RAIL / 2)

    def draw(self):
        self.geometry()
        self.place_slots()

        # Pins are gathered on a first pass, which sets the channel's height,
        # and the devices are drawn on the second.
        for attempt in range(2):
            if attempt:
                self.layout.clear()
                self.cell = self.layout.create_cell("vco")
                self.pins, self.rail_strips, self.rail_gates = [], [], []
            else:
                self.p_bar = 0.0
            self.strips = {}
            for slot in self.slots:
                if slot.nmos is not None:
                    self.strips[slot.nmos.name] = self.draw_nmos(slot.nmos, slot.left).strips
                if slot.pmos is not None:
                    self.draw_pmos(slot.pmos, slot.left)
            if not attempt:
                self.assign_tracks()
        self.check_crossings()
        self.channel()
        self.rails()
        self.banks()
        self.ports()

        corner = self.cell.dbbox()
        self.cell.transform(db.DTrans(-corner.left, -corner.bottom))
        return self.layout


def main():
    drawing = Drawing()
    layout = drawing.draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    area = drawing.cell.dbbox()
    print(f"vco: {area.width():.1f} x {area.height():.1f} um, written to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        raise SystemExit(f"vco: {error}")
