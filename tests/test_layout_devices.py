# ==============================================================================
# test_layout_devices.py   Tests of the drawn device primitives
# ==============================================================================
import os
import pathlib
import re
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import devices  # noqa: E402

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Names that the kit's layer table spells differently
KIT_NAMES = {"licon": "licon1.drawing", "li": "li1.drawing", "poly_res": "poly.res",
             "boundary": "prBoundary.boundary",
             "urpm": "urpm"}


# Cells die with their layout, so every layout made here is kept.
LAYOUTS = []


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("test")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(devices.layer_index(cell, name))).merged()


def gate_boxes(cell):
    """Channel rectangles (poly over diffusion), left to right, in um."""
    channel = region(cell, "poly") & region(cell, "diff")
    dbu = cell.layout().dbu
    boxes = [polygon.bbox().to_dtype(dbu) for polygon in channel.each()]
    return sorted(boxes, key=lambda item: item.left)


# ------------------------------------------------------------------ layers
def test_layer_numbers_match_kit():
    table = LAYER_PROPERTIES.read_text()
    for name, (number, datatype) in devices.LAYERS.items():
        kit = KIT_NAMES.get(name, name + ".drawing")
        assert re.search(rf"<name>{re.escape(kit)} - {number}/{datatype}</name>", table), name


# ------------------------------------------------------------------ transistor
def test_single_gate_width_and_length():
    cell = new_cell()
    device = devices.mos(cell, "nfet_01v8", 1.0, 0.15, 1, 0.0, 0.0)
    gates = gate_boxes(cell)
    assert len(gates) == 1
    assert gates[0].height() == pytest.approx(1.0, abs=1e-6)
    assert gates[0].width() == pytest.approx(0.15, abs=1e-6)
    assert len(device.strips) == 2
    assert len(device.gates) == 1


def test_long_channel_keeps_its_length():
    cell = new_cell()
    devices.mos(cell, "nfet_01v8", 0.42, 1.0, 1, 0.0, 0.0)
    gates = gate_boxes(cell)
    assert gates[0].width() == pytest.approx(1.0, abs=1e-6)
    assert gates[0].height() == pytest.approx(0.42, abs=1e-6)


def test_four_fingers_add_width():
    cell = new_cell()
    device = devices.mos(cell, "pfet_01v8", 0.5, 0.15, 4, 1.0, 2.0)
    gates = gate_boxes(cell)
    assert len(gates) == 4
    assert sum(gate.height() for gate in gates) == pytest.approx(2.0, abs=1e-6)
    lefts = [strip.left for strip in device.strips]
    assert len(lefts) == 5 and lefts == sorted(lefts)
    for strip, gate in zip(device.strips, gates):
        assert strip.right < gate.left


def test_gate_bar_side():
    top_cell = new_cell()
    top = devices.mos(top_cell, "nfet_01v8", 1.0, 0.15, 2, 0.0, 0.0, "top")
    assert top.gate_bar.bottom > top.diff.top
    bottom_cell = new_cell()
    bottom = devices.mos(bottom_cell, "pfet_01v8", 1.0, 0.15, 2, 0.0, 0.0, "bottom")
    assert bottom.gate_bar.top < bottom.diff.bottom
    assert bottom.box.bottom == pytest.approx(0.0, abs=1e-6)
    assert top.box.bottom == pytest.approx(0.0, abs=1e-6)


def test_gates_join_on_the_bar():
    cell = new_cell()
    devices.mos(cell, "nfet_01v8", 1.0, 0.15, 3, 0.0, 0.0)
    assert region(cell, "poly").count() == 1


@pytest.mark.parametrize("model, implant, other, low_vt", [
    ("nfet_01v8", "nsdm", "psdm", False),
    ("pfet_01v8", "psdm", "nsdm", False),
    ("nfet_01v8_lvt", "nsdm", "psdm", True),
    ("pfet_01v8_lvt", "psdm", "nsdm", True),
])
def test_implant_and_threshold_marker(model, implant, other, low_vt):
    cell = new_cell()
    devices.mos(cell, model, 1.0, 0.35, 1, 0.0, 0.0)
    channel = region(cell, "poly") & region(cell, "diff")
    assert (channel - region(cell, implant)).is_empty()
    assert region(cell, other).is_empty()
    assert (channel - region(cell, "lvtn")).is_empty() == low_vt
    assert region(cell, "nwell").is_empty()


def test_unknown_model_fails():
    with pytest.raises(KeyError):
        devices.mos(new_cell(), "nokit_nfet", 1.0, 0.15, 1, 0.0, 0.0)


def test_too_narrow_fails():
    with pytest.raises(ValueError):
        devices.mos(new_cell(), "nfet_01v8", 0.2, 0.15, 1, 0.0, 0.0)


# ------------------------------------------------------------------ taps and stacks
def test_ntap_carries_its_well():
    cell = new_cell()
    devices.tap(cell, "ntap", 0.0, 0.0, 3.0, 0.42)
    well = region(cell, "nwell")
    assert (region(cell, "tap") - well).is_empty()
    assert well.bbox().to_dtype(0.001).height() >= devices.NWELL_MIN_WIDTH - 1e-6
    assert not region(cell, "licon").is_empty()
    assert not region(cell, "mcon").is_empty()


def test_unknown_tap_fails():
    with pytest.raises(ValueError):
        devices.tap(new_cell(), "btap", 0.0, 0.0, 1.0, 0.5)


def test_ring_surrounds_box():
    cell = new_cell()
    outer = devices.ring(cell, "ptap", db.DBox(0.0, 0.0, 4.0, 3.0), 0.42)
    assert outer == db.DBox(-0.42, -0.42, 4.42, 3.42)
    taps = region(cell, "tap")
    assert taps.count() == 1
    assert next(iter(taps.each())).holes() == 1
    inside = db.Region(db.Box(0, 0, 4000, 3000))
    assert (taps & inside).is_empty()


def test_via_stack_reaches_upper_metal():
    cell = new_cell()
    devices.via_stack(cell, "poly", "met2", 0.0, 0.0, 0.6, 0.6)
    for name in ("poly", "npc", "licon", "li", "mcon", "met1", "via", "met2"):
        assert not region(cell, name).is_empty(), name
    assert region(cell, "via2").is_empty()


def test_via_stack_too_small_fails():
    with pytest.raises(ValueError):
        devices.via_stack(new_cell(), "met1", "met2", 0.0, 0.0, 0.2, 0.2)


def test_label_on_pin_purpose():
    cell = new_cell()
    devices.label(cell, "met2", "up_b", 1.0, 2.0)
    pin = cell.layout().layer(69, devices.PIN_PURPOSE)
    texts = [shape.text_string for shape in cell.shapes(pin).each() if shape.is_text()]
    assert texts == ["up_b"]
