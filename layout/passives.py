# ==============================================================================
# passives.py   High-resistance poly resistor and MIM capacitor
# ==============================================================================
import klayout.db as db

from devices import box, snap

# ------------------------------------------------------------------ resistor rules (um)
HEAD_LENGTH    = 2.08    # p+ poly past the body at each end
SLOT_WIDTH     = 0.19
SLOT_LENGTH    = 2.00
SLOT_SPACE     = 0.52
SLOT_BORDER    = 0.08    # li past the slot, and poly past its outer end
MCON_SIZE      = 0.17
MCON_SPACE     = 0.19
MCON_BORDER    = 0.06
RPM_MARGIN     = 0.20
RPM_WIDTH      = 1.27

# ------------------------------------------------------------------ capacitor rules (um)
CAPM_MARGIN    = 0.14    # met3 past capm
VIA3_SIZE      = 0.20
VIA3_SPACE     = 0.20
VIA3_INSET     = 0.14    # capm past via3
MET4_BORDER    = 0.065

# Other met3 must keep this far from .bottom. The KLayout deck asks 1.2 um
# from the bottom plate and Magic 1.34 um from capm, which is the same edge
# with the 0.14 um margin.
MET3_CLEARANCE = 1.20


class Passive:
    def __init__(self, model, w, l):
        self.model = model
        self.w = w
        self.l = l
        self.box = None


def centres(low, high, size, space, border):
    """Centres of the most cuts of size that fit in low..high, kept centred."""
    span = high - low - 2 * border
    if span < size - 1e-6:
        raise ValueError(f"no {size} um cut fits in {high - low:.3f} um")
    count = int((span - size) / (size + space) + 1e-6) + 1
    first = snap(low + (high - low) / 2 - ((count - 1) * (size + space)) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def cuts(cell, layer, xs, ys, size):
    half = size / 2
    for x in xs:
        for y in ys:
            box(cell, layer, x - half, y - half, x + half, y + half)


# ==============================================================================
# sky130_fd_pr__res_high_po
# ==============================================================================
def res_high_po(cell, w, l, x, y, horizontal=False):
    """A straight resistor whose .box has its lower-left corner at (x, y).

    The body runs along y (along x when horizontal), and l is the length of
    poly_res between the inner edges of the two contact slots, which is what
    Magic reports. Resistors whose boxes abut share their implants. The ends
    are ordered from left to right, or from bottom to top.
    """
    device = Passive("sky130_fd_pr__res_high_po", w, l)
    w, l = snap(w), snap(l)
    side = snap(max(RPM_MARGIN, (RPM_WIDTH - w) / 2))
    length = 2 * HEAD_LENGTH + l

    # Draw upright at the origin, then place.
    if horizontal:
        place = db.DCplxTrans(1, 90, False, x + RPM_MARGIN + length, y + side)
    else:
        place = db.DCplxTrans(x + side, y + RPM_MARGIN)
    shapes = []

    def draw(layer, x1, y1, x2, y2):
        shapes.append((layer, place * db.DBox(x1, y1, x2, y2)))

    # body and heads
    draw("poly", 0, 0, w, length)
    draw("poly_res", 0, HEAD_LENGTH, w, HEAD_LENGTH + l)

    # The three implants share one outline, so resistors whose boxes abut
    # merge them. Separate margins would leave psdm and npc gaps below their
    # minimum spacing.
    for implant in ("rpm", "psdm", "npc"):
        draw(implant, -side, -RPM_MARGIN, w + side, length + RPM_MARGIN)

    # contact heads
    ends = []
    slot_xs = centres(0, w, SLOT_WIDTH, SLOT_SPACE, SLOT_BORDER)
    for low in (0, HEAD_LENGTH + l - SLOT_BORDER):
        high = low + SLOT_LENGTH + 2 * SLOT_BORDER
        slot_low = low + SLOT_BORDER
        for centre in slot_xs:
            draw("licon", centre - SLOT_WIDTH / 2, slot_low, centre + SLOT_WIDTH / 2,
                 slot_low + SLOT_LENGTH)
        draw("li", 0, low, w, high)
        half = MCON_SIZE / 2
        for cx in centres(0, w, MCON_SIZE, MCON_SPACE, MCON_BORDER):
            for cy in centres(low, high, MCON_SIZE, MCON_SPACE, MCON_BORDER):
                draw("mcon", cx - half, cy - half, cx + half, cy + half)
        draw("met1", 0, low, w, high)
        ends.append(shapes[-1][1])

    outline = db.DBox()
    for layer, shape in shapes:
        box(cell, layer, shape.left, shape.bottom, shape.right, shape.top)
        outline += shape
    device.box = outline
    device.ends = sorted(ends, key=lambda end: (end.left, end.bottom))
    return device


# ==============================================================================
# sky130_fd_pr__cap_mim_m3_1
# ==============================================================================
def mim(cell, w, l, x, y, column=False):
    """A capacitor of capm l wide (along x) and w high, whose met3 bottom
    plate has its lower-left corner at (x, y).

    The bottom plate clears capm by the minimum only, so it is reached by a
    met3 wire drawn out from it. A via2 under or within 0.1 um of capm is an
    error in Magic.

    With column, the top plate is contacted by one column of via3 only. Magic
    extracts the met4 over capm as wiring to the bottom plate, about 5 % of
    the capacitor, and the narrow strip keeps most of it off.
    """
    device = Passive("sky130_fd_pr__cap_mim_m3_1", w, l)
    w, l = snap(w), snap(l)

    # plates
    device.bottom = box(cell, "met3", x, y, x + l + 2 * CAPM_MARGIN, y + w + 2 * CAPM_MARGIN)
    capm = box(cell, "capm", x + CAPM_MARGIN, y + CAPM_MARGIN,
               x + CAPM_MARGIN + l, y + CAPM_MARGIN + w)

    # top plate contacts
    xs = centres(capm.left, capm.right, VIA3_SIZE, VIA3_SPACE, VIA3_INSET)
    if column:
        xs = [xs[len(xs) // 2]]
    ys = centres(capm.bottom, capm.top, VIA3_SIZE, VIA3_SPACE, VIA3_INSET)
    cuts(cell, "via3", xs, ys, VIA3_SIZE)
    reach = VIA3_SIZE / 2 + MET4_BORDER
    device.top = box(cell, "met4", xs[0] - reach, ys[0] - reach, xs[-1] + reach, ys[-1] + reach)

    device.box = device.bottom
    return device
