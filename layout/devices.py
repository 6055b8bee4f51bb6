# ==============================================================================
# devices.py   SKY130 layers and hand-drawn device primitives
# ==============================================================================
"""Transistors, taps, guard rings, contact stacks and port labels for the
drawn Whexa cells. All coordinates are in um.

mos() draws the diffusion, gates, contacts, the n+ or p+ implant and, for
the lvt models, the lvtn marker. It never draws nwell: a PMOS row shares
one well with its ntap, so the caller draws the well over the row with
box(cell, "nwell", ...), at least NWELL_ENCLOSURE beyond every p diffusion.
tap() draws the nwell around an ntap itself, so a tap alone is legal.
Two devices with the same implant need DEVICE_GAP between their diffusions,
or the implant gap between them breaks the 0.38 um spacing rule."""

import klayout.db as db

# ------------------------------------------------------------------ layers
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "hvtp":     (78, 44),
    "capm":     (89, 44),
    "rpm":      (86, 20),
    "urpm":     (79, 20),
    "poly_res": (66, 13),
    "boundary": (235, 4),
}

LABEL_PURPOSE = 5
PIN_PURPOSE   = 16

# ------------------------------------------------------------------ rules
GRID              = 0.005
SD_LENGTH         = 0.36    # contacted source/drain strip between gates
ENDCAP            = 0.13    # poly past diffusion
GATE_BAR_GAP      = 0.25    # diffusion edge to the poly bar
GATE_BAR_HEIGHT   = 0.37
IMPLANT_ENCLOSURE = 0.125
LVTN_ENCLOSURE    = 0.18
NWELL_ENCLOSURE   = 0.18
NWELL_MIN_WIDTH   = 0.84
NPC_ENCLOSURE     = 0.10
STRIP_WIDTH       = 0.26    # wide enough for a via onto met2
MET1_MIN_LENGTH   = 0.32    # met1 area rule
TAP_END_MARGIN    = 0.12
DEVICE_GAP        = 0.65    # same-implant diffusions side by side

# cut: size, space, enclosure on the short side, enclosure on the long side
CUTS = {
    "licon": (0.17, 0.17, 0.05,  0.08),
    "mcon":  (0.17, 0.19, 0.03,  0.06),
    "via":   (0.15, 0.17, 0.055, 0.085),
    "via2":  (0.20, 0.20, 0.065, 0.085),
    "via3":  (0.20, 0.20, 0.065, 0.09),
}
LICON_ENCLOSURE = {"poly": (0.05, 0.08), "diff": (0.06, 0.08), "tap": (0.06, TAP_END_MARGIN)}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

MODELS = {
    "nfet_01v8":     ("nsdm", False),
    "pfet_01v8":     ("psdm", False),
    "nfet_01v8_lvt": ("nsdm", True),
    "pfet_01v8_lvt": ("psdm", True),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def layer_index(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


# ==============================================================================
# Shapes
# ==============================================================================
def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer_index(cell, layer)).insert(shape)
    return shape


def grow(dbox, margin):
    return db.DBox(dbox.left - margin, dbox.bottom - margin, dbox.right + margin, dbox.top + margin)


def cut_positions(low, high, size, space, enclosure):
    """Centres of the most cuts that fit between low and high."""
    span = high - low - 2 * enclosure
    if span < size - 1e-6:
        return []
    count = int((span - size) / (size + space) + 1e-6) + 1
    used = count * size + (count - 1) * space
    first = low + enclosure + size / 2 + GRID * int((span - used) / 2 / GRID + 1e-6)
    return [round(first + i * (size + space), 4) for i in range(count)]


def cut_array(cell, cut, xs, ys):
    size = CUTS[cut][0]
    for x in xs:
        for y in ys:
            box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, lower, upper, x1, y1, x2, y2):
    """Cuts from lower up to upper, every layer drawn over the whole box."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    if lower in ("poly", "diff", "tap"):
        box(cell, lower, x1, y1, x2, y2)
        if lower == "poly":
            box(cell, "npc", x1 - NPC_ENCLOSURE, y1 - NPC_ENCLOSURE,
                x2 + NPC_ENCLOSURE, y2 + NPC_ENCLOSURE)
        place(cell, "licon", x1, y1, x2, y2, LICON_ENCLOSURE[lower])
        first = "li"
    else:
        first = lower
    levels = STACK[STACK.index(first):STACK.index(upper) + 1]
    for level in levels:
        box(cell, level, x1, y1, x2, y2)
    for level in levels[:-1]:
        cut = CUT_ABOVE[level]
        place(cell, cut, x1, y1, x2, y2, CUTS[cut][2:])
    return db.DBox(x1, y1, x2, y2)


def place(cell, cut, x1, y1, x2, y2, enclosures):
    """Cut array with the larger enclosure all round, or the smaller one across
    a box too narrow for that."""
    size, space = CUTS[cut][0], CUTS[cut][1]
    side, end = enclosures
    xs = cut_positions(x1, x2, size, space, end)
    ys = cut_positions(y1, y2, size, space, end)
    if not xs and x2 - x1 <= y2 - y1:
        xs = cut_positions(x1, x2, size, space, side)
    elif not ys and y2 - y1 < x2 - x1:
        ys = cut_positions(y1, y2, size, space, side)
    if not xs or not ys:
        raise ValueError(f"{cut} does not fit in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    cut_array(cell, cut, xs, ys)


def label(cell, metal, text, x, y):
    """Port text on the metal's label and pin purposes, over a small pin box."""
    layout = cell.layout()
    number = LAYERS[metal][0]
    pin = layout.layer(number, PIN_PURPOSE)
    cell.shapes(layout.layer(number, LABEL_PURPOSE)).insert(db.DText(text, snap(x), snap(y)))
    cell.shapes(pin).insert(db.DText(text, snap(x), snap(y)))
    cell.shapes(pin).insert(db.DBox(snap(x) - 0.07, snap(y) - 0.07, snap(x) + 0.07, snap(y) + 0.07))


# ==============================================================================
# Transistor
# ==============================================================================
class Device:
    def __init__(self, model, w, l, fingers):
        self.model = model
        self.w = w
        self.l = l
        self.fingers = fingers
        self.box = None
        self.diff = None
        self.strips = []
        self.gates = []
        self.gate_bar = None


def mos(cell, model, w, l, fingers, x, y, gate_side="top"):
    """A transistor of fingers gates at width w each, lower-left of its poly and
    diffusion at (x, y). Strips alternate S D S D ... from the left, and the
    gate bar lies above the diffusion (gate_side "top") or below it ("bottom")."""
    implant, low_vt = MODELS[model]
    device = Device(model, w, l, fingers)
    w, l = snap(w), snap(l)
    pitch = SD_LENGTH + l
    width = snap(SD_LENGTH * (fingers + 1) + l * fingers)
    reach = GATE_BAR_GAP + GATE_BAR_HEIGHT

    if gate_side == "top":
        diff_bottom = y + ENDCAP
        bar_bottom = diff_bottom + w + GATE_BAR_GAP
    else:
        diff_bottom = y + reach
        bar_bottom = y
    diff_top = diff_bottom + w
    device.diff = box(cell, "diff", x, diff_bottom, x + width, diff_top)

    # gates
    for i in range(fingers):
        left = x + SD_LENGTH + i * pitch
        if gate_side == "top":
            gate = box(cell, "poly", left, diff_bottom - ENDCAP, left + l, bar_bottom)
        else:
            gate = box(cell, "poly", left, bar_bottom + GATE_BAR_HEIGHT, left + l, diff_top + ENDCAP)
        device.gates.append(gate)

    # source and drain strips
    licon_ys = cut_positions(diff_bottom, diff_top, 0.17, 0.17, 0.06)
    mcon_ys = cut_positions(diff_bottom, diff_top, 0.17, 0.19, 0.06)
    if not licon_ys:
        raise ValueError(f"w = {w} um leaves no room for a contact")
    li_bottom = min(diff_bottom, licon_ys[0] - 0.165)
    li_top = max(diff_top, licon_ys[-1] + 0.165)
    met1_length = max(w, MET1_MIN_LENGTH)
    middle = (diff_bottom + diff_top) / 2
    for i in range(fingers + 1):
        centre = x + SD_LENGTH / 2 + i * pitch
        cut_array(cell, "licon", [centre], licon_ys)
        cut_array(cell, "mcon", [centre], mcon_ys)
        box(cell, "li", centre - 0.085, li_bottom, centre + 0.085, li_top)
        strip = box(cell, "met1", centre - STRIP_WIDTH / 2, middle - met1_length / 2,
                    centre + STRIP_WIDTH / 2, middle + met1_length / 2)
        device.strips.append(strip)

    # gate bar
    bar_left = device.gates[0].left
    bar_right = device.gates[-1].right
    if bar_right - bar_left < GATE_BAR_HEIGHT:
        centre = (bar_left + bar_right) / 2
        bar_left, bar_right = centre - GATE_BAR_HEIGHT / 2, centre + GATE_BAR_HEIGHT / 2
    bar_top = bar_bottom + GATE_BAR_HEIGHT
    box(cell, "poly", bar_left, bar_bottom, bar_right, bar_top)
    bar_middle = bar_bottom + GATE_BAR_HEIGHT / 2
    box(cell, "npc", bar_left - 0.01, bar_middle - 0.195, bar_right + 0.01, bar_middle + 0.195)
    licon_xs = cut_positions(bar_left, bar_right, 0.17, 0.17, 0.1)
    cut_array(cell, "licon", licon_xs, [bar_middle])
    box(cell, "li", licon_xs[0] - 0.165, bar_middle - 0.165, licon_xs[-1] + 0.165, bar_middle + 0.165)
    mcon_xs = cut_positions(licon_xs[0] - 0.165, licon_xs[-1] + 0.165, 0.17, 0.19, 0.0)
    cut_array(cell, "mcon", mcon_xs, [bar_middle])
    bar_centre = (bar_left + bar_right) / 2
    device.gate_bar = box(cell, "met1", min(mcon_xs[0] - 0.145, bar_centre - 0.16), bar_middle - 0.16,
                          max(mcon_xs[-1] + 0.145, bar_centre + 0.16), bar_middle + 0.16)

    # implant and threshold marker
    outline = db.DBox(min(x, bar_left), min(diff_bottom - ENDCAP, bar_bottom),
                      max(x + width, bar_right), max(diff_top + ENDCAP, bar_top))
    doped = grow(device.diff, IMPLANT_ENCLOSURE)
    box(cell, implant, doped.left, doped.bottom, doped.right, doped.top)
    if low_vt:
        marker = grow(device.diff, LVTN_ENCLOSURE)
        box(cell, "lvtn", marker.left, marker.bottom, marker.right, marker.top)
    device.box = outline
    return device


# ==============================================================================
# Taps and rings
# ==============================================================================
def tap(cell, kind, x1, y1, x2, y2):
    """A ptap (to vss) or an ntap with its own nwell, contacted up to met1."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    area = box(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "ptap" else "nsdm"
    box(cell, implant, x1 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE,
        x2 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE)
    if kind == "ntap":
        well = grow(area, NWELL_ENCLOSURE)
        widen = max(0.0, NWELL_MIN_WIDTH - well.width()) / 2
        rise = max(0.0, NWELL_MIN_WIDTH - well.height()) / 2
        box(cell, "nwell", well.left - widen, well.bottom - rise, well.right + widen, well.top + rise)
    elif kind != "ptap":
        raise ValueError(f"unknown tap kind {kind}")

    # Contacts keep TAP_END_MARGIN from every end, so two taps that meet at a
    # ring corner never put cuts closer than their spacing.
    across = 0.06
    if x2 - x1 >= y2 - y1:
        licon_xs = cut_positions(x1, x2, 0.17, 0.17, TAP_END_MARGIN)
        licon_ys = cut_positions(y1, y2, 0.17, 0.17, across)
        mcon_xs = cut_positions(x1, x2, 0.17, 0.19, TAP_END_MARGIN)
        mcon_ys = cut_positions(y1, y2, 0.17, 0.19, across)
    else:
        licon_xs = cut_positions(x1, x2, 0.17, 0.17, across)
        licon_ys = cut_positions(y1, y2, 0.17, 0.17, TAP_END_MARGIN)
        mcon_xs = cut_positions(x1, x2, 0.17, 0.19, across)
        mcon_ys = cut_positions(y1, y2, 0.17, 0.19, TAP_END_MARGIN)
    if not (licon_xs and licon_ys and mcon_xs and mcon_ys):
        raise ValueError(f"tap {x2 - x1:.3f} x {y2 - y1:.3f} um is too small for a contact")
    cut_array(cell, "licon", licon_xs, licon_ys)
    cut_array(cell, "mcon", mcon_xs, mcon_ys)
    box(cell, "li", x1, y1, x2, y2)
    box(cell, "met1", x1, y1, x2, y2)
    return area


def ring(cell, kind, dbox, width=0.42):
    """Guard ring of taps just outside dbox; returns its outer edge."""
    left, bottom, right, top = dbox.left, dbox.bottom, dbox.right, dbox.top
    tap(cell, kind, left - width, bottom - width, right + width, bottom)
    tap(cell, kind, left - width, top, right + width, top + width)
    tap(cell, kind, left - width, bottom, left, top)
    tap(cell, kind, right, bottom, right + width, top)
    return db.DBox(left - width, bottom - width, right + width, top + width)
