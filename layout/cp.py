# ==============================================================================
# cp.py   Charge pump layout in rows of matched devices
# ==============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import box, cut_array, cut_positions, grow, label, layer_index, mos, snap, tap  # noqa: E402
from passives import mim, res_high_po  # noqa: E402

OUTPUT = "build/gds/cp.gds"

# ------------------------------------------------------------------ spacing (um)
UNIT_GAP       = 1.00    # device to device inside a ring
SEGMENT_GAP    = 3.00    # ring to ring, room for two wells apart
RING_MARGIN    = 1.00    # devices to the inside of their guard ring
RING_WIDTH     = 0.50
WELL_MARGIN    = 0.20    # nwell past an ntap ring
CHANNEL_MARGIN = 0.80    # ring or well to the first track
PART_GAP       = 0.80    # between the two track groups of a channel
TRACK_SPACE    = 0.40
TRACK_WIDTH    = 0.40
SPINE_SPACE    = 0.60
SPINE_WIDTH    = 0.50
PAD            = 0.32    # met1 square under a via
STUB_WIDTH     = 0.30
MIM_GAP        = 3.00
RISER_PITCH    = 1.00    # keeps complementary inputs apart
ZONE_GAP       = 2.00    # array to the spines on its left
EDGE           = 1.00
PIN_ROOM       = 2.00    # bottom edge to the first track, under the input pins

# Nets that carry the hold buffer's or the supplies' current get wider metal.
TRACK_WIDTHS = {"vdd": 0.80, "vss": 0.80, "hbus": 1.60, "vc1": 1.60, "vctrl": 0.60}
SPINE_WIDTHS = {"vdd": 2.00, "vss": 2.00, "hbus": 2.00, "vc1": 2.00, "vctrl": 1.00}

# Spines left of the array, from the array outwards. vctrl runs between two
# grounded spines. Every other net joins its tracks on a spine over the array,
# in the free column nearest to its pins.
SPINE_ORDER            = ["vss", "vctrl", "vss", "vc1", "vdd"]

# Tracks with a grounded track on either side. pc and nc swing at every edge
# of the steering switches, and any coupling from them to vctrl or the dummy
# node adds charge that depends on the phase error.
SHIELDED               = ["vctrl", "pc", "nc"]
COLUMN_STEP            = 0.50
BOTTOM_PLATE_CLEARANCE = 1.30    # met3 kept 1.2 um from a MIM's bottom plate

# Detector outputs enter at the bottom edge between the PMOS and NMOS steering
# switches. The chip wires the detector's up_b, up, dn, dn_b (left to right)
# to the pump's dn_b, dn, up_b, up, so the pins follow that order. The two
# inputs of a pair switch in opposite directions, so coupling between them
# counts twice and raises the gain at small phase errors. Their tracks and
# risers are therefore kept one track apart.
INPUTS      = ["dn_b", "dn", "up_b", "up"]
INPUT_PAIRS = [("up_b", "up"), ("dn", "dn_b")]

# Ports that leave at the top edge, towards the loop filter.
TOP_PORTS = ["vctrl", "vc1"]
PORTS     = ["vdd", "vss", "up", "up_b", "dn", "dn_b", "vctrl", "vc1", "ib_cp", "en", "hold"]


# ==============================================================================
# Unit descriptions
# ==============================================================================
class Unit:
    def __init__(self, kind, name, **values):
        self.kind = kind
        self.name = name
        self.__dict__.update(values)


def fet(name, model, w, l, fingers, d, g, s):
    return Unit("mos", name, model=model, w=w, l=l, fingers=fingers, d=d, g=g, s=s)


def dummy(model, w, l, rail):
    return fet("dummy", model, w, l, 1, rail, rail, rail)


def resistor(name, w, l, bottom, top):
    return Unit("res", name, w=w, l=l, bottom=bottom, top=top)


def folded(name, w, l, left, right):
    """Resistor of length l drawn as two halves in series, joined at the top."""
    return Unit("fold", name, w=w, l=l, left=left, right=right)


def capacitor(name, w, l, top, bottom):
    return Unit("mim", name, w=w, l=l, top=top, bottom=bottom)


def common_centroid(names, make):
    """Units in the order A B C ... C B A, each name twice."""
    return [make(name) for name in names] + [make(name) for name in reversed(names)]


def segment(kind, units, well=None):
    return {"kind": kind, "units": units, "well": well}


P, N = "pfet_01v8", "nfet_01v8"
PL, NL = "pfet_01v8_lvt", "nfet_01v8_lvt"


# ==============================================================================
# Floorplan
# ==============================================================================
# Rows run from the detector's side (bottom) to the loop filter's side (top).
# The steering switches and cascodes sit next to the detector's outputs, the
# rest of the current sources above them, then bias, the hold buffer, and the
# resistors with the MIMs.
def floorplan():
    rows = []

    # Cascodes of source, sink and both masters, with the steering switches
    # and their dummy branch at the inner ends of the two rings, so that pc
    # and nc stay short and the detector's inputs enter between the rings.
    # Each switch is a single finger at the schematic's width, because the
    # kit's models are binned by finger width.
    steer_p = {"xpsw": ("vctrl", "up_b"), "xpsd": ("dummy", "up")}
    steer_n = {"xnsw": ("vctrl", "dn"), "xnsd": ("dummy", "dn_b")}
    casc_p = {"xpmc": ("pd", "pm1"), "xpsc": ("pc", "ps1"), "xpnc": ("vbn", "pn1")}
    casc_n = {"xnmc": ("vbn", "nm1"), "xnkc": ("nc", "nk1")}
    rows.append([
        segment("p", [dummy(P, 5.0, 0.5, "vdd")]
                + common_centroid(["xpmc", "xpnc", "xpsc"],
                                  lambda n: fet(n, P, 5.0, 0.5, 2, casc_p[n][0], "vbpc", casc_p[n][1]))
                + [dummy(P, 5.0, 0.5, "vdd"), dummy(P, 1.0, 0.15, "vdd")]
                + [fet(n, P, 1.0, 0.15, 1, steer_p[n][0], steer_p[n][1], "pc") for n in ("xpsw", "xpsd")]
                + [dummy(P, 1.0, 0.15, "vdd")], well="vdd"),
        segment("n", [dummy(N, 0.5, 0.15, "vss")]
                + [fet(n, N, 0.5, 0.15, 1, steer_n[n][0], steer_n[n][1], "nc") for n in ("xnsw", "xnsd")]
                + [dummy(N, 0.5, 0.15, "vss"), dummy(N, 1.25, 0.5, "vss")]
                + common_centroid(["xnmc", "xnkc"],
                                  lambda n: fet(n, N, 1.25, 0.5, 2, casc_n[n][0], "vbnc", casc_n[n][1]))
                + [dummy(N, 1.25, 0.5, "vss")]),
    ])

    # mirror devices of source, sink and both masters, beside the enable
    # switches that feed their sources
    mirror_p = {"xpm": ("pm1", "pm0"), "xps": ("ps1", "ps0"), "xpn": ("pn1", "pn0")}
    mirror_n = {"xnm": ("nm1", "nm0"), "xnk": ("nk1", "nk0")}
    rows.append([
        segment("p", [fet("xpms", P, 2.5, 0.15, 4, "pm0", "vss", "vdd"),
                      fet("xpse", P, 2.5, 0.15, 4, "ps0", "en_b", "vdd"),
                      fet("xpn0", P, 2.5, 0.15, 4, "pn0", "vss", "vdd")], well="vdd"),
        segment("p", [dummy(P, 5.0, 1.0, "vdd")]
                + common_centroid(["xpm", "xpn", "xps"],
                                  lambda n: fet(n, P, 5.0, 1.0, 2, mirror_p[n][0], "pd", mirror_p[n][1]))
                + [dummy(P, 5.0, 1.0, "vdd")], well="vdd"),
        segment("n", [dummy(N, 1.25, 1.0, "vss")]
                + common_centroid(["xnm", "xnk"],
                                  lambda n: fet(n, N, 1.25, 1.0, 2, mirror_n[n][0], "vbn", mirror_n[n][1]))
                + [dummy(N, 1.25, 1.0, "vss")]),
        segment("n", [fet("xnms", N, 2.5, 0.15, 2, "nm0", "vdd", "vss"),
                      fet("xnke", N, 2.5, 0.15, 2, "nk0", "en", "vss")]),
    ])

    # bias, reference amplifier, dummy-node buffer, replica and logic
    rows.append([
        segment("n", [
            fet("xnnt", N, 1.0, 1.0, 1, "ntail", "ntail", "vss"),
            fet("xncb", N, 1.0, 1.0, 1, "vbpc", "ntail", "vss"),
            fet("xnnb", N, 1.0, 2.0, 1, "vbnc", "vbnc", "vss"),
            fet("xno1", N, 1.0, 1.0, 1, "om", "om", "vss"),
            fet("xno2", N, 1.0, 1.0, 1, "og", "om", "vss"),
            fet("xnrf", NL, 2.0, 0.5, 2, "pd", "og", "vs"),
            fet("xnbt", N, 1.0, 1.0, 1, "bt", "ntail", "vss"),
            fet("xnb1", NL, 4.0, 0.5, 4, "bm", "vctrl", "bt"),
            fet("xnb2", NL, 4.0, 0.5, 4, "dummy", "dummy", "bt"),
            fet("xnsc", N, 2.0, 0.15, 1, "vctrl", "hold", "hbus"),
            fet("xnhr", N, 2.0, 0.15, 1, "hrs", "hold", "vss"),
            fet("xnei", N, 0.42, 0.15, 1, "en_b", "en", "vss"),
            fet("xnhi", N, 0.42, 0.15, 1, "hold_b", "hold", "vss"),
            fet("xnhg", N, 0.42, 0.15, 1, "htg", "hold", "ntail"),
            fet("xnhz", N, 0.42, 0.15, 1, "htg", "hold_b", "vss"),
            fet("xnhk", N, 0.42, 0.15, 1, "hn", "hold_b", "vss"),
        ]),
        segment("p", [
            fet("xpib", P, 2.0, 1.0, 1, "ib_cp", "ib_cp", "vdd"),
            fet("xpnt", P, 2.0, 1.0, 1, "ntail", "ib_cp", "vdd"),
            fet("xpot", P, 2.0, 1.0, 1, "ot", "ib_cp", "vdd"),
            fet("xpo1", P, 2.0, 1.0, 2, "om", "vref", "ot"),
            fet("xpo2", P, 2.0, 1.0, 2, "og", "vs", "ot"),
            fet("xpcb", P, 2.0, 1.0, 1, "vbpc", "vbpc", "vdd"),
            fet("xpnb", P, 2.0, 1.0, 1, "vbnc", "ib_cp", "vdd"),
            fet("xpb1", PL, 2.0, 0.35, 2, "bm", "bm", "vdd"),
            fet("xpb2", PL, 2.0, 0.35, 2, "dummy", "bm", "vdd"),
            fet("xphs", P, 0.42, 1.0, 1, "hfb", "ib_cp", "hfs"),
            fet("xphe", P, 1.0, 0.15, 1, "hfs", "hold_b", "vdd"),
            fet("xphk", P, 0.42, 0.15, 1, "hp", "hold", "vdd"),
            fet("xphl", P, 0.42, 0.15, 1, "hm", "hold", "vdd"),
            fet("xpei", P, 0.84, 0.15, 1, "en_b", "en", "vdd"),
            fet("xphi", P, 0.84, 0.15, 1, "hold_b", "hold", "vdd"),
        ], well="vdd"),
        segment("p", [fet("xphf", PL, 2.0, 0.35, 2, "vss", "hbus", "hfb")], well="hfb"),
    ])

    # hold buffer, NMOS half, and the hold switches
    rows.append([
        segment("n", [
            fet("xnht", N, 2.0, 1.0, 10, "ht", "htg", "vss"),
            fet("xnh1", NL, 4.0, 0.5, 8, "hp", "vhr", "ht"),
            fet("xnh2", NL, 4.0, 0.5, 8, "hm", "hfb", "ht"),
            fet("xnh3", N, 3.0, 0.5, 2, "hn", "hn", "vss"),
            fet("xnho", N, 5.0, 0.5, 12, "hbus", "hn", "vss"),
            fet("xns1", N, 5.0, 0.15, 16, "vc1", "hold", "hbus"),
        ]),
    ])

    # hold buffer, PMOS half
    rows.append([
        segment("p", [
            fet("xph1", P, 5.0, 0.5, 8, "hp", "hp", "vdd"),
            fet("xph2", P, 5.0, 0.5, 8, "hm", "hm", "vdd"),
            fet("xph3", P, 5.0, 0.5, 8, "hn", "hm", "vdd"),
            fet("xpho", P, 5.0, 0.5, 80, "hbus", "hp", "vdd"),
        ], well="vdd"),
    ])

    # Divider and hold reference interleaved so that their segments track;
    # each string folds at alternate ends.
    divider = ["vdd", "d1", "d2", "d3", "d4", "d5", "d6", "vref", "d8", "rds"]
    holdref = ["vdd", "h1", "h2", "vhr", "h4", "h5", "h6", "h7", "hrs"]
    vr = ["vs", "r1", "r2", "r3", "vss"]

    def string(prefix, nodes, w, l):
        units = []
        for i in range(len(nodes) - 1):
            low, high = nodes[i], nodes[i + 1]
            if i % 2:
                low, high = high, low
            units.append(resistor(f"{prefix}{i + 1}", w, l, low, high))
        return units

    # The 80 um segments are folded in two so that the string is half as tall.
    def folded_string(prefix, nodes, w, l):
        return [folded(f"{prefix}{i + 1}", w, l, nodes[i], nodes[i + 1]) for i in range(len(nodes) - 1)]

    divider_units = folded_string("xrd", divider, 0.69, 80)
    holdref_units = folded_string("xrh", holdref, 0.69, 80)
    strings = []
    for i, unit in enumerate(divider_units):
        strings.append(unit)
        if i < len(holdref_units):
            strings.append(holdref_units[i])
    rows.append([
        segment("r", strings),
        segment("r", string("xrr", vr, 1.41, 18.33)),
        segment("c", [capacitor("xcrf", 10, 10, "vref", "vss"),
                      capacitor("xcog", 10, 10, "og", "vss"),
                      capacitor("xcdm", 22, 22, "dummy", "vss")]),
        segment("n", [fet("xnrg", N, 0.42, 1.0, 1, "rsg", "rsg", "vss"),
                      fet("xnrs", N, 5.0, 0.15, 8, "rds", "rsg", "vss")]),
        segment("p", [fet("xprg", P, 0.42, 1.0, 1, "rsg", "ib_cp", "vdd")], well="vdd"),
    ])
    return rows


# ==============================================================================
# Drawing units
# ==============================================================================
class Terminal:
    def __init__(self, net, dbox, side, layer="met1"):
        self.net = net
        self.box = dbox
        self.side = side          # "up" to the channel above, "down" below
        self.layer = layer


def shifted(dbox, dx, dy):
    return db.DBox(dbox.left + dx, dbox.bottom + dy, dbox.right + dx, dbox.top + dy)


def draw_unit(layout, unit, index):
    """Draws a unit at the origin in its own cell; returns the cell, its
    outline and its terminals."""
    cell = layout.create_cell(f"{unit.name}_{index}")
    terminals = []
    if unit.kind == "mos":
        device = mos(cell, unit.model, unit.w, unit.l, unit.fingers, 0, 0, gate_side="bottom")
        for i, strip in enumerate(device.strips):
            terminals.append(Terminal(unit.d if i % 2 else unit.s, strip, "up"))
        terminals.append(Terminal(unit.g, device.gate_bar, "down"))
        outline = device.box
    elif unit.kind == "res":
        device = res_high_po(cell, unit.w, unit.l, 0, 0)
        low, high = sorted(device.ends, key=lambda end: end.bottom)
        terminals.append(Terminal(unit.bottom, low, "down"))
        terminals.append(Terminal(unit.top, high, "up"))
        outline = device.box
    elif unit.kind == "fold":
        half = snap(unit.l / 2)
        first = res_high_po(cell, unit.w, half, 0, 0)
        second = res_high_po(cell, unit.w, half, first.box.right, 0)
        left_low, left_high = sorted(first.ends, key=lambda end: end.bottom)
        right_low, right_high = sorted(second.ends, key=lambda end: end.bottom)
        box(cell, "met1", left_high.left, left_high.bottom, right_high.right, left_high.top)
        terminals.append(Terminal(unit.left, left_low, "down"))
        terminals.append(Terminal(unit.right, right_low, "down"))
        outline = first.box + second.box
    else:
        outline, mim_terminals = draw_capacitor(cell, unit)
        terminals.extend(mim_terminals)
    return cell, outline, terminals


def draw_capacitor(cell, unit):
    """A MIM with both plates brought down on met3 tabs. The top plate's tab
    drops through via3 far enough below the bottom plate to keep the 1.2 um
    that the kit asks between a bottom plate and other met3."""
    device = mim(cell, unit.w, unit.l, 0, 0)
    plate = device.bottom
    tab = 0.60
    bottom_tab = box(cell, "met3", plate.left + 1.0, plate.bottom - 1.0,
                     plate.left + 1.0 + tab, plate.bottom + 0.1)
    top_x = plate.right - 1.0 - tab
    drop = plate.bottom - 1.9
    box(cell, "met4", top_x, drop, top_x + tab, device.top.bottom + 0.5)
    pad = box(cell, "met3", top_x, drop, top_x + tab, drop + tab)
    cut_array(cell, "via3", [top_x + tab / 2], [drop + tab / 2])
    terminals = [Terminal(unit.bottom, bottom_tab, "down", "met3"),
                 Terminal(unit.top, pad, "down", "met3")]
    outline = db.DBox(plate.left, drop, plate.right, plate.top)
    outline += device.top
    return outline, terminals


# ==============================================================================
# Guard rings and wells
# ==============================================================================
def guard_ring(cell, kind, inner):
    """Tap ring with met1 on its left and right sides only. The top and bottom
    sides stop at li, so that the met1 stubs of the devices can cross them."""
    outer = db.DBox(inner.left - RING_WIDTH, inner.bottom - RING_WIDTH,
                    inner.right + RING_WIDTH, inner.top + RING_WIDTH)
    implant = "psdm" if kind == "ptap" else "nsdm"
    for y1, y2 in ((outer.bottom, inner.bottom), (inner.top, outer.top)):
        box(cell, "tap", outer.left, y1, outer.right, y2)
        box(cell, implant, outer.left - 0.125, y1 - 0.125, outer.right + 0.125, y2 + 0.125)
        xs = cut_positions(outer.left, outer.right, 0.17, 0.17, 0.12)
        ys = cut_positions(y1, y2, 0.17, 0.17, 0.06)
        cut_array(cell, "licon", xs, ys)
        box(cell, "li", outer.left, y1, outer.right, y2)
    left = tap(cell, kind, outer.left, inner.bottom, inner.left, inner.top)
    right = tap(cell, kind, inner.right, inner.bottom, outer.right, inner.top)
    return outer, [left, right]


# ==============================================================================
# Rows
# ==============================================================================
class Row:
    def __init__(self):
        self.terminals = []
        self.segments = []        # outer box of each segment
        self.outer = db.DBox()


def build_row(layout, top, row_units, y, index):
    """Places a row's segments left to right with the devices' bottoms on y."""
    row = Row()
    x = 0.0
    for number, seg in enumerate(row_units):
        kind = seg["kind"]
        ringed = kind in ("p", "n", "r")
        if ringed:
            x += RING_WIDTH + RING_MARGIN
        content = db.DBox()
        gap = MIM_GAP if kind == "c" else UNIT_GAP
        for k, unit in enumerate(seg["units"]):
            cell, outline, terminals = draw_unit(layout, unit, f"{index}_{number}_{k}")
            dx = snap(x - outline.left)
            dy = snap(y - outline.bottom)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
            placed = shifted(outline, dx, dy)
            content += placed
            for terminal in terminals:
                terminal.box = shifted(terminal.box, dx, dy)
                row.terminals.append(terminal)
            x = placed.right + gap
        x -= gap
        if ringed:
            inner = db.DBox(content.left - RING_MARGIN, content.bottom - RING_MARGIN,
                            content.right + RING_MARGIN, content.top + RING_MARGIN)
            kind_of_tap = "ntap" if kind == "p" else "ptap"
            net = seg["well"] if kind == "p" else "vss"
            outer, sides = guard_ring(top, kind_of_tap, inner)
            for side in sides:
                stub = db.DBox(side.center().x - 0.15, side.top - 0.5, side.center().x + 0.15, side.top)
                row.terminals.append(Terminal(net, stub, "up"))
            if kind == "p":
                outer = db.DBox(outer.left - WELL_MARGIN, outer.bottom - WELL_MARGIN,
                                outer.right + WELL_MARGIN, outer.top + WELL_MARGIN)
                box(top, "nwell", outer.left, outer.bottom, outer.right, outer.top)
            row.outer += outer
            row.segments.append(outer)
            x = outer.right + SEGMENT_GAP
        else:
            row.outer += content
            row.segments.append(content)
            x = content.right + SEGMENT_GAP
    return row


# ==============================================================================
# Channels
# ==============================================================================
def width_of(net):
    return TRACK_WIDTHS.get(net, TRACK_WIDTH)


def part_order(nets):
    """Track order in one half of a channel. A grounded shield (vss*) lies on
    either side of each shielded net, and an empty track (-) on either side
    of each detector input."""
    nets = set(nets)
    if nets >= set(INPUTS):
        ordered = ["vss", "-"]
        for pair in INPUT_PAIRS:
            for net in pair:
                ordered += [net, "-"]
        return ordered + sorted(nets - {"vss"} - set(INPUTS))
    shielded = [net for net in SHIELDED if net in nets]
    ordered = sorted(nets - {"vss"} - set(shielded))
    if shielded:
        head = ["vss"]
        for net in shielded:
            head += [net, "vss*"]
        ordered = head + ordered
    elif "vss" in nets:
        ordered = ["vss"] + ordered
    return ordered


def part_height(order):
    return sum(width_of(name.rstrip("*")) + TRACK_SPACE for name in order)


class Track:
    def __init__(self, net, y, width, shield=False):
        self.net = net
        self.y = y
        self.width = width
        self.shield = shield
        self.follows = []         # tracks whose extent this one copies
        self.xs = []


def place_tracks(order, bottom):
    tracks = {}
    shields = []
    sequence = []
    y = bottom
    for name in order:
        net = name.rstrip("*")
        width = width_of(net)
        track = None
        if name != "-":
            track = Track(net, snap(y + TRACK_SPACE / 2 + width / 2), width, shield=name.endswith("*"))
            if track.shield:
                shields.append(track)
            else:
                tracks[net] = track
        sequence.append(track)
        y += width + TRACK_SPACE

    # Both inputs of a pair run the same length, so that the complementary
    # edges at a steering switch pair see the same wiring load. Unequal loads
    # skew those edges and leave a net charge on vctrl every cycle.
    for pair in INPUT_PAIRS:
        if all(net in tracks for net in pair):
            first, second = (tracks[net] for net in pair)
            first.follows, second.follows = [second], [first]
    # A shield spans the shielded tracks on both of its sides.
    for i, track in enumerate(sequence):
        if track is not None and track.shield:
            neighbours = [sequence[j] for j in (i - 1, i + 1) if 0 <= j < len(sequence)]
            track.follows = [other for other in neighbours
                             if other is not None and other.net in SHIELDED and not other.shield]
    return tracks, shields


def connect(cell, terminal, track):
    """A vertical stub from a terminal to its track, with the via onto met2."""
    centre = terminal.box.center()
    x = snap(centre.x)
    if terminal.layer == "met3":
        half = terminal.box.width() / 2
        y2 = track.y + 0.25 if terminal.side == "up" else track.y - 0.25
        box(cell, "met3", x - half, min(centre.y, y2), x + half, max(centre.y, y2))
        cut_array(cell, "via2", [x], [track.y])
    else:
        half = min(STUB_WIDTH, terminal.box.width()) / 2
        y2 = track.y + PAD / 2 if terminal.side == "up" else track.y - PAD / 2
        box(cell, "met1", x - half, min(centre.y, y2), x + half, max(centre.y, y2))
        box(cell, "met1", x - PAD / 2, track.y - PAD / 2, x + PAD / 2, track.y + PAD / 2)
        cut_array(cell, "via", [x], [track.y])
    track.xs.append(x)


# ==============================================================================
# Spines
# ==============================================================================
def spine_positions(nets):
    """x of the spines left of the array, right to left from its edge."""
    spines = []
    x = -ZONE_GAP
    for net in SPINE_ORDER:
        if net not in nets:
            continue
        width = SPINE_WIDTHS.get(net, SPINE_WIDTH)
        if spines and net == "vss" and any(s[0] == "vss" for s in spines):
            width = SPINE_WIDTHS["vctrl"]
        spines.append((net, snap(x - width / 2), width))
        x -= width + SPINE_SPACE
    return spines


def local_spines(nets, tracks_of, cell):
    """A spine over the array for each net, in the free column nearest to the
    middle of its pins. Existing met3 (the MIM plates and their tabs) keeps
    the bottom plate's clearance, and spines keep their own spacing."""
    metal3 = db.Region(cell.begin_shapes_rec(layer_index(cell, "met3"))).merged()
    blocked = [grow(shape.bbox().to_dtype(cell.layout().dbu), BOTTOM_PLATE_CLEARANCE)
               for shape in metal3.each()]
    spans = {}
    for net in nets:
        tracks = tracks_of[net]
        spans[net] = (min(t.y - t.width / 2 for t in tracks), max(t.y + t.width / 2 for t in tracks))
    spines = []
    for net in sorted(nets, key=lambda n: (spans[n][0] - spans[n][1], n)):
        width = SPINE_WIDTHS.get(net, SPINE_WIDTH)
        low, high = spans[net]
        xs = sorted(x for t in tracks_of[net] for x in t.xs)
        preferred = xs[len(xs) // 2]
        for step in range(2000):
            offset = (step + 1) // 2 * COLUMN_STEP * (1 if step % 2 else -1)
            x = snap(preferred + offset)
            if x - width / 2 < COLUMN_STEP:
                continue
            column = db.DBox(x - width / 2, low, x + width / 2, high)
            if not any(column.overlaps(other) for other in blocked):
                break
        else:
            raise ValueError(f"no free column for the spine of {net}")
        spines.append((net, x, width))
        blocked.append(grow(column, SPINE_SPACE))
    return spines


def via2_array(cell, x, width, y, height):
    xs = cut_positions(x - width / 2, x + width / 2, 0.2, 0.2, 0.085)
    ys = cut_positions(y - height / 2, y + height / 2, 0.2, 0.2, 0.085)
    cut_array(cell, "via2", xs, ys)


# ==============================================================================
# Top level
# ==============================================================================
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cp")
    plan = floorplan()

    # Every terminal drops a met1 stub onto a met2 track of its net in the
    # channel beside its row. Channel k lies below row k. Its lower half takes
    # the strips of row k-1 and its upper half the gates of row k. Nets with
    # more than one track, and the ports, join on met3 spines left of the array.
    def nets_of(row_units, side):
        nets = set()
        for seg in row_units:
            for unit in seg["units"]:
                if unit.kind == "mos":
                    nets |= {unit.d, unit.s} if side == "up" else {unit.g}
                elif unit.kind == "res":
                    nets.add(unit.top if side == "up" else unit.bottom)
                elif unit.kind == "fold":
                    nets |= {unit.left, unit.right} if side == "down" else set()
                elif side == "down":
                    nets |= {unit.top, unit.bottom}
            if seg["kind"] in ("p", "n", "r") and side == "up":
                nets.add(seg["well"] if seg["kind"] == "p" else "vss")
        return nets

    count = len(plan)
    orders = []
    for k in range(count + 1):
        lower = part_order(nets_of(plan[k - 1], "up")) if k > 0 else []
        upper = part_order(nets_of(plan[k], "down")) if k < count else []
        orders.append((lower, upper))

    # rows and channels, bottom to top
    rows = []
    channels = []
    y = 0.0
    ring_room = RING_MARGIN + RING_WIDTH + WELL_MARGIN
    for k in range(count + 1):
        lower, upper = orders[k]
        bottom = y
        low_room = PIN_ROOM if k == 0 else CHANNEL_MARGIN
        lower_tracks, lower_shields = place_tracks(lower, bottom + low_room)
        upper_start = bottom + low_room + part_height(lower) + (PART_GAP if lower else 0)
        upper_tracks, upper_shields = place_tracks(upper, upper_start)
        channels.append({"lower": lower_tracks, "upper": upper_tracks,
                         "shields": lower_shields + upper_shields})
        y = upper_start + part_height(upper) + CHANNEL_MARGIN
        if k == count:
            break
        ringed = any(seg["kind"] in ("p", "n", "r") for seg in plan[k])
        base = snap(y + (ring_room if ringed else 0.0))
        row = build_row(layout, top, plan[k], base, k)
        rows.append(row)
        y = row.outer.top

    # stubs from every terminal to its track
    for k, row in enumerate(rows):
        for terminal in row.terminals:
            if terminal.side == "up":
                track = channels[k + 1]["lower"][terminal.net]
            else:
                track = channels[k]["upper"][terminal.net]
            connect(top, terminal, track)

    # detector inputs: met2 pins on the bottom edge, met1 risers to their tracks
    left, right = rows[0].segments[0], rows[0].segments[1]
    middle = (left.right + right.left) / 2
    for i, net in enumerate(INPUTS):
        x = snap(middle + (i - (len(INPUTS) - 1) / 2) * RISER_PITCH)
        track = channels[0]["upper"][net]
        box(top, "met2", x - 0.2, 0.0, x + 0.2, 1.0)
        box(top, "met1", x - PAD / 2, 0.6, x + PAD / 2, track.y + PAD / 2)
        box(top, "met1", x - PAD / 2, track.y - PAD / 2, x + PAD / 2, track.y + PAD / 2)
        cut_array(top, "via", [x], [0.8])
        cut_array(top, "via", [x], [track.y])
        track.xs.append(x)
        label(top, "met2", net, x, 0.5)

    # nets that need a spine: more than one track, or a port
    places = {}
    for channel in channels:
        for part in ("lower", "upper"):
            for net in channel[part]:
                places[net] = places.get(net, 0) + 1
    spine_nets = {net for net, n in places.items() if n > 1 or net in PORTS} - set(INPUTS)
    tracks_of = {}
    for channel in channels:
        for part in ("lower", "upper"):
            for net, track in channel[part].items():
                tracks_of.setdefault(net, []).append(track)
    spines = spine_positions(spine_nets & set(SPINE_ORDER))
    spines += local_spines(spine_nets - set(SPINE_ORDER), tracks_of, top)
    cell_top = y + EDGE

    # tracks, with their spines' vias
    extents = {}
    for channel in channels:
        tracks = list(channel["lower"].values()) + list(channel["upper"].values())
        for track in tracks + channel["shields"]:
            xs = list(track.xs) + [x for other in track.follows for x in other.xs]
            for net, sx, width in spines:
                if net == track.net:
                    xs += [sx - width / 2, sx + width / 2]
                    via2_array(top, sx, width, track.y, track.width)
                    extents.setdefault((net, sx), []).append(track)
            left, right = min(xs) - 0.4, max(xs) + 0.4
            box(top, "met2", left, track.y - track.width / 2, right, track.y + track.width / 2)

    # spines
    for net, sx, width in spines:
        tracks = extents.get((net, sx), [])
        if not tracks:
            raise ValueError(f"spine {net} has no track")
        low = min(t.y - t.width / 2 for t in tracks)
        high = max(t.y + t.width / 2 for t in tracks)
        if net in TOP_PORTS:
            high = cell_top
        box(top, "met3", sx - width / 2, low, sx + width / 2, high)

    # port labels on the spines
    labelled = set(INPUTS)
    for net, sx, width in spines:
        if net in PORTS and net not in labelled:
            tracks = extents[(net, sx)]
            ly = cell_top - 0.3 if net in TOP_PORTS else tracks[0].y
            label(top, "met3", net, sx, ly)
            labelled.add(net)
    missing = set(PORTS) - labelled
    if missing:
        raise ValueError(f"ports without a label: {sorted(missing)}")

    top.flatten(True)
    return layout, top


def main():
    layout, top = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    area = top.dbbox()
    print(f"cp: {area.width():.1f} x {area.height():.1f} um, written to {OUTPUT}")


if __name__ == "__main__":
    main()
