# ==============================================================================
# pfd.py   Drawn precharged phase-frequency detector
# ==============================================================================
"""NMOS row over a vss ptap rail, PMOS row under a vdd ntap rail, and a met1
track channel between them. Each slot holds an NMOS and the PMOS above it,
each strip and gate reaching its track on a met2 jumper. The dn half is the
mirror image of the up half, so the two one-shot nodes see the same wiring.
The enable inverter stands at the left end, and en_b takes the channel's
top track across the whole cell."""

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import ENDCAP, GATE_BAR_HEIGHT, SD_LENGTH, box, label, mos, ring, tap  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/pfd.gds"

# ------------------------------------------------------------------ floorplan (um)
GAP        = 0.80    # diffusion to diffusion between slots; a gate via sits in the middle
RAIL       = 0.60    # height of the vss and vdd tap rails
N_TOP      = 2.05    # NMOS diffusion tops; the widest (1 um) clears the rail by 0.45
N_BAR      = 2.485   # NMOS gate bars
TRACK_0    = 2.95    # lowest channel track
PITCH      = 0.40    # track pitch
P_BAR      = 5.00    # PMOS gate bars
P_BOTTOM   = 5.435   # bottom of every PMOS diffusion
VDD_RAIL   = 8.00    # bottom of the vdd rail
OVERHANG   = 0.40    # rails past the end slots
WELL_EDGE  = 0.20    # nwell past PMOS diffusion and ntap
MARGIN     = 0.70    # content to the guard ring, clear of the rail implant

NMOS, PMOS = "nfet_01v8", "pfet_01v8"
RAILS = ("vdd", "vss")
# Series nodes and the metal that joins their strips. nb passes under a q_b
# strip of the two-finger xnb1 and pm over an ab strip, so both are joined on met2.
BRIDGED = {"nb_u": "met2", "nb_d": "met2", "pm_u": "met2", "pm_d": "met2", "r1": "met1"}


# ==============================================================================
# Slots
# ==============================================================================
# model, w per finger, l, fingers, strip nets left to right, gate net, and the
# gap that carries the gate via ("left" or "right")
def transistor(model, w, l, fingers, strips, gate, side="left"):
    return {"model": model, "w": w, "l": l, "fingers": fingers,
            "strips": list(strips), "gate": gate, "side": side}


# One input buffer and one precharged stage; the dn half renames and mirrors these.
CHANNEL = [
    # input buffer
    (transistor(NMOS, 0.75, 0.15, 2, ["vss", "ab", "vss"], "ref"),
     transistor(PMOS, 2.10, 0.15, 2, ["pm", "ab", "pm"], "ref")),
    (transistor(NMOS, 0.42, 0.15, 1, ["ab", "vss"], "en_b"),
     transistor(PMOS, 2.10, 0.15, 2, ["vdd", "pm", "vdd"], "en_b")),
    (transistor(NMOS, 0.50, 0.15, 1, ["vss", "clk"], "ab"),
     transistor(PMOS, 1.00, 0.15, 1, ["vdd", "clk"], "ab")),

    # precharged stage
    (transistor(NMOS, 1.00, 0.15, 2, ["q_b", "nb", "q_b"], "clk"),
     transistor(PMOS, 1.26, 0.15, 1, ["vdd", "a"], "clk")),
    (transistor(NMOS, 1.00, 0.15, 2, ["vss", "nb", "vss"], "a"),
     transistor(PMOS, 1.26, 0.15, 2, ["q_b", "vdd", "q_b"], "a")),
    (transistor(NMOS, 0.42, 0.15, 1, ["vss", "a"], "en_b"),
     None),
    (transistor(NMOS, 1.00, 0.15, 2, ["a", "vss", "a"], "rst"),
     transistor(PMOS, 0.42, 0.50, 1, ["a", "vdd"], "q_b", "right")),
    (transistor(NMOS, 0.42, 0.15, 1, ["vss", "x"], "q_b"),
     transistor(PMOS, 2.00, 0.15, 2, ["vdd", None, "x"], "q_b")),
    (transistor(NMOS, 0.42, 2.00, 1, ["vss", "x"], "vdd"),
     None),
    (transistor(NMOS, 1.00, 0.15, 1, ["vss", "n1"], "x"),
     transistor(PMOS, 2.00, 0.15, 1, ["vdd", "n1"], "x")),
]

UP_BUFFER = [
    (transistor(NMOS, 1.00, 0.15, 1, ["vss", "up_p"], "up_n1"),
     transistor(PMOS, 2.00, 0.15, 1, ["vdd", "up_p"], "up_n1")),
    (transistor(NMOS, 1.00, 0.15, 2, ["vss", "up_b", "vss"], "up_p"),
     transistor(PMOS, 2.00, 0.15, 2, ["vdd", "up_b", "vdd"], "up_p")),
    (transistor(NMOS, 1.00, 0.15, 2, ["up_p", "up", "up_p"], "vdd"),
     transistor(PMOS, 1.00, 0.15, 2, ["up_p", "up", "up_p"], "vss", "right")),
    (None, None),
]

RESET = [
    (transistor(NMOS, 0.42, 0.15, 1, ["rst_0", "vss"], "up_q_b"),
     transistor(PMOS, 1.68, 0.15, 1, ["vdd", "r1"], "up_q_b")),
    (transistor(NMOS, 0.42, 0.15, 1, ["vss", "rst_0"], "dn_q_b"),
     transistor(PMOS, 1.68, 0.15, 1, ["r1", "rst_0"], "dn_q_b")),
    (transistor(NMOS, 0.42, 0.15, 1, ["vss", "rst_1"], "rst_0"),
     transistor(PMOS, 1.68, 0.15, 1, ["vdd", "rst_1"], "rst_0")),
    (transistor(NMOS, 0.84, 0.15, 2, ["vss", "rst", "vss"], "rst_1"),
     transistor(PMOS, 1.68, 0.15, 2, ["vdd", "rst", "vdd"], "rst_1")),
]

DN_BUFFER = [
    (transistor(NMOS, 1.00, 0.15, 2, ["vss", "dn", "vss"], "dn_n1"),
     transistor(PMOS, 2.00, 0.15, 2, ["vdd", "dn", "vdd"], "dn_n1")),
    (transistor(NMOS, 0.60, 0.15, 1, ["dn_n1", "dn_b"], "vdd"),
     transistor(PMOS, 1.20, 0.15, 1, ["dn_n1", "dn_b"], "vss", "right")),
]

UP_NAMES = {"ref": "ref", "ab": "ab_r", "pm": "pm_u", "clk": "ref_in", "a": "a_u", "nb": "nb_u",
            "q_b": "up_q_b", "x": "x_u", "n1": "up_n1"}
DN_NAMES = {"ref": "fb", "ab": "ab_f", "pm": "pm_d", "clk": "fb_in", "a": "a_d", "nb": "nb_d",
            "q_b": "dn_q_b", "x": "x_d", "n1": "dn_n1"}

# en_b for both halves, at the left end beside the ref input
ENABLE = [
    (transistor(NMOS, 0.42, 0.15, 1, ["vss", "en_b"], "en"),
     transistor(PMOS, 0.84, 0.15, 1, ["vdd", "en_b"], "en")),
]

# Tracks counted up from the NMOS row. Nets that share a track never overlap in x.
# The reset and the two q_b nets run side by side over most of the cell and swing
# in opposite directions, so two tracks of short nets are kept between them. en_b
# is static, so it may lie beside q_b.
TRACKS = {
    "rst": 0,
    "ab_r": 1, "a_u": 1, "x_u": 1, "up_p": 1, "rst_1": 1, "x_d": 1, "a_d": 1, "ab_f": 1,
    "ref_in": 2, "up_n1": 2, "rst_0": 2, "dn_n1": 2, "fb_in": 2,
    "up_q_b": 3, "dn_q_b": 3,
    "en_b": 4,
}

# Outputs leave at the top edge on met2, the inputs at the bottom edge.
TOP_EXITS = ("up_b", "up", "dn", "dn_b")
BOTTOM_EXITS = ("en", "ref", "fb")


def renamed(device, names, mirror):
    if device is None:
        return None
    copy = dict(device)
    copy["strips"] = [names.get(net, net) for net in device["strips"]]
    copy["gate"] = names.get(device["gate"], device["gate"])
    if mirror:
        copy["strips"].reverse()
        copy["side"] = "right" if device["side"] == "left" else "left"
    return copy


def floorplan():
    """Slots left to right, each as (nmos, pmos, align). The phase buffers and the
    reset sit between the two stages, so the four outputs leave close together
    and in the pump's order."""
    up = [(renamed(n, UP_NAMES, False), renamed(p, UP_NAMES, False), "left") for n, p in CHANNEL]
    dn = [(renamed(n, DN_NAMES, True), renamed(p, DN_NAMES, True), "right") for n, p in reversed(CHANNEL)]
    middle = [(n, p, "left") for n, p in UP_BUFFER + RESET + DN_BUFFER]
    enable = [(n, p, "left") for n, p in ENABLE]
    return enable + up + middle + dn


def width(device):
    if device is None:
        return 0.0
    return SD_LENGTH * (device["fingers"] + 1) + device["l"] * device["fingers"]


# ==============================================================================
# Drawing
# ==============================================================================
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("pfd")
        self.pins = {}        # net: [(x, y)] of met2 pads
        self.bridges = {}     # net: [met1 strip boxes]
        self.rail_strips = []
        self.rail_gates = []  # (x, y, rail)
        self.left = None
        self.right = None

    def via1(self, x, y, met1_across=False):
        """One via between a vertical met2 pad and met1."""
        cell = self.cell
        box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        if met1_across:
            box(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def place(self, device, x, row, slot_left, slot_right):
        cell = self.cell
        if row == "n":
            y = N_TOP - device["w"] - ENDCAP
            drawn = mos(cell, device["model"], device["w"], device["l"], device["fingers"], x, y, "top")
        else:
            y = P_BAR - GATE_BAR_HEIGHT / 2
            drawn = mos(cell, device["model"], device["w"], device["l"], device["fingers"], x, y, "bottom")

        for strip, net in zip(drawn.strips, device["strips"]):
            if net is None:
                continue
            if net in RAILS:
                self.rail_strips.append((strip, net))
            elif net in BRIDGED:
                self.bridges.setdefault(net, []).append((strip, row))
            else:
                pad_y = strip.top - 0.16 if row == "n" else strip.bottom + 0.16
                self.via1(strip.center().x, pad_y)
                self.pins.setdefault(net, []).append((strip.center().x, pad_y))

        # gate via in the gap beside the device
        bar = drawn.gate_bar
        if device["side"] == "left":
            gap_x = slot_left - GAP / 2
            box(cell, "met1", gap_x - 0.16, bar.bottom, bar.left, bar.top)
        else:
            gap_x = slot_right + GAP / 2
            box(cell, "met1", bar.right, bar.bottom, gap_x + 0.16, bar.top)
        bar_y = bar.center().y
        self.via1(gap_x, bar_y)
        if device["gate"] in RAILS:
            self.rail_gates.append((gap_x, bar_y, device["gate"]))
        else:
            self.pins.setdefault(device["gate"], []).append((gap_x, bar_y))
        return drawn

    def rows(self):
        x = 0.0
        self.left = x
        for nmos, pmos, align in floorplan():
            span = max(width(nmos), width(pmos))
            for device, row in ((nmos, "n"), (pmos, "p")):
                if device is None:
                    continue
                offset = 0.0 if align == "left" else span - width(device)
                self.place(device, x + offset, row, x, x + span)
            x += span + GAP
        self.right = x - GAP

    # ------------------------------------------------------------------ wiring
    def rails(self):
        cell = self.cell
        left, right = self.left - OVERHANG, self.right + OVERHANG
        tap(cell, "ptap", left, 0.0, right, RAIL)
        tap(cell, "ntap", left, VDD_RAIL, right, VDD_RAIL + RAIL)
        box(cell, "nwell", left - WELL_EDGE, P_BOTTOM - WELL_EDGE, right + WELL_EDGE, VDD_RAIL + RAIL + WELL_EDGE)

        for strip, net in self.rail_strips:
            if net == "vss":
                box(cell, "met1", strip.left, RAIL - 0.1, strip.right, strip.bottom + 0.1)
            else:
                box(cell, "met1", strip.left, strip.top - 0.1, strip.right, VDD_RAIL + 0.1)

        # Gates tied to a rail cross the channel and the other row in their gap.
        for x, y, net in self.rail_gates:
            rail_y = RAIL / 2 if net == "vss" else VDD_RAIL + RAIL / 2
            box(cell, "met2", x - 0.13, min(y, rail_y) - 0.16, x + 0.13, max(y, rail_y) + 0.16)
            self.via1(x, rail_y)

    def bridge(self):
        """Series nodes join their strips at the end away from the channel."""
        for net, strips in self.bridges.items():
            row = strips[0][1]
            left = min(strip.left for strip, _ in strips)
            right = max(strip.right for strip, _ in strips)
            if row == "n":
                edge = max(strip.bottom for strip, _ in strips)
                y1, y2 = edge, edge + 0.26
            else:
                edge = min(strip.top for strip, _ in strips)
                y1, y2 = edge - 0.26, edge
            if BRIDGED[net] == "met1":
                box(self.cell, "met1", left, y1, right, y2)
                continue
            pad_y = edge + 0.16 if row == "n" else edge - 0.16
            for strip, _ in strips:
                self.via1(strip.center().x, pad_y)
            box(self.cell, "met2", left, pad_y - 0.16, right, pad_y + 0.16)

    def channel(self, top, bottom):
        cell = self.cell
        for net, pins in self.pins.items():
            xs = [x for x, _ in pins]
            ys = [y for _, y in pins]
            if net in TRACKS:
                track_y = TRACK_0 + PITCH * TRACKS[net]
                for x, y in pins:
                    box(cell, "met2", x - 0.13, min(y, track_y) - 0.16, x + 0.13, max(y, track_y) + 0.16)
                    self.via1(x, track_y, met1_across=True)
                box(cell, "met1", min(xs) - 0.16, track_y - 0.13, max(xs) + 0.16, track_y + 0.13)
            else:
                if max(xs) - min(xs) > 1e-6:
                    raise ValueError(f"net {net} has no track but spans several columns")
                low, high = min(ys), max(ys)
                if net in TOP_EXITS:
                    high = top
                    label(cell, "met2", net, xs[0], top - 0.2)
                if net in BOTTOM_EXITS:
                    low = bottom
                    label(cell, "met2", net, xs[0], bottom + 0.2)
                box(cell, "met2", xs[0] - 0.13, low - 0.16, xs[0] + 0.13, high + 0.16)

    def guard(self):
        """ptap ring round the cell, joined to the vss rail at both ends."""
        cell = self.cell
        reach = OVERHANG + WELL_EDGE + MARGIN
        inner = db.DBox(self.left - reach, -MARGIN, self.right + reach, VDD_RAIL + RAIL + WELL_EDGE + MARGIN)
        outer = ring(cell, "ptap", inner, 0.42)
        box(cell, "met1", inner.left - 0.1, 0.0, self.left - 0.3, RAIL)
        box(cell, "met1", self.right + 0.3, 0.0, inner.right + 0.1, RAIL)
        return outer

    def draw(self):
        self.rows()
        self.rails()
        self.bridge()
        outer = self.guard()
        self.channel(outer.top - 0.16, outer.bottom + 0.16)
        label(self.cell, "met1", "vss", self.left, RAIL / 2)
        label(self.cell, "met1", "vdd", self.left, VDD_RAIL + RAIL / 2)

        corner = self.cell.dbbox()
        self.cell.transform(db.DTrans(-corner.left, -corner.bottom))
        return self.layout


def main():
    layout = Drawing().draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
