# ==============================================================================
# test_layout_passives.py   Tests of the resistor and MIM drawing
# ==============================================================================
import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import passives  # noqa: E402
import render  # noqa: E402
from devices import LAYERS  # noqa: E402

LAYOUTS = []


def new_cell():
    # Keep the layout alive, since a cell does not own it.
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("test")


def region(cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(number, datatype))).merged()


def um(value):
    return round(value * 0.001, 3)


def single_box(cell, name):
    shapes = region(cell, name)
    assert shapes.count() == 1
    bbox = shapes.bbox()
    return um(bbox.width()), um(bbox.height()), bbox


# ------------------------------------------------------------------ resistor body
@pytest.mark.parametrize("w, l", [(0.69, 80), (1.41, 18.33)])
def test_resistor_body_is_w_by_l(w, l):
    cell = new_cell()
    passives.res_high_po(cell, w, l, 0, 0)
    assert single_box(cell, "poly_res")[:2] == (w, l)
    assert single_box(cell, "poly")[:2] == (w, round(l + 2 * passives.HEAD_LENGTH, 3))


def test_horizontal_resistor_turns_the_body():
    cell = new_cell()
    device = passives.res_high_po(cell, 1.41, 18.33, 5, 7, horizontal=True)
    assert single_box(cell, "poly_res")[:2] == (18.33, 1.41)
    assert (device.box.left, device.box.bottom) == (5, 7)
    assert device.ends[0].right < device.ends[1].left


# ------------------------------------------------------------------ resistor heads
@pytest.mark.parametrize("w, slots", [(0.69, 1), (1.41, 2)])
def test_slots_start_at_the_body(w, slots):
    cell = new_cell()
    device = passives.res_high_po(cell, w, 18.33, 0, 0)
    body = single_box(cell, "poly_res")[2]
    cuts = list(region(cell, "licon").each())
    assert len(cuts) == 2 * slots
    lower = [cut.bbox() for cut in cuts if cut.bbox().top <= body.bottom]
    upper = [cut.bbox() for cut in cuts if cut.bbox().bottom >= body.top]
    assert {cut.top for cut in lower} == {body.bottom}
    assert {cut.bottom for cut in upper} == {body.top}
    for cut in lower + upper:
        assert (um(cut.width()), um(cut.height())) == (0.19, 2.0)
    assert device.ends[0].top < device.ends[1].bottom


def test_ends_cover_the_contacts():
    cell = new_cell()
    device = passives.res_high_po(cell, 0.69, 80, 0, 0)
    mcon = region(cell, "mcon")
    for end in device.ends:
        inside = mcon & db.Region(end.to_itype(0.001))
        assert inside.count() == 12
    assert (mcon - region(cell, "met1")).is_empty()


def test_implants_enclose_the_poly():
    cell = new_cell()
    device = passives.res_high_po(cell, 0.69, 80, 0, 0)
    poly = single_box(cell, "poly")[2]
    for implant in ("rpm", "psdm", "npc"):
        width, height, outline = single_box(cell, implant)
        assert width == 1.27
        assert outline.enlarged(-200, -200).contains(poly.p1)
        assert um(poly.bottom - outline.bottom) == 0.2
    assert device.box == db.DBox(0, 0, 1.27, 84.56)


def test_abutting_resistors_share_one_implant():
    cell = new_cell()
    first = passives.res_high_po(cell, 0.69, 80, 0, 0)
    passives.res_high_po(cell, 0.69, 80, first.box.right, 0)
    assert region(cell, "rpm").count() == 1
    assert region(cell, "poly").count() == 2


def test_narrow_resistor_is_refused():
    with pytest.raises(ValueError):
        passives.res_high_po(new_cell(), 0.1, 10, 0, 0)


# ------------------------------------------------------------------ capacitor
@pytest.mark.parametrize("side", [10, 22])
def test_mim_plates(side):
    cell = new_cell()
    device = passives.mim(cell, side, side, 0, 0)
    width, height, capm = single_box(cell, "capm")
    assert (width, height) == (side, side)
    assert device.bottom == db.DBox(0, 0, side + 0.28, side + 0.28)
    assert single_box(cell, "met3")[:2] == (side + 0.28, side + 0.28)
    vias = region(cell, "via3")
    assert (vias - db.Region(capm.enlarged(-140, -140))).is_empty()
    assert (vias - region(cell, "met4")).is_empty()


def test_mim_width_and_length_are_not_swapped():
    cell = new_cell()
    passives.mim(cell, 10, 22, 0, 0)
    assert single_box(cell, "capm")[:2] == (22, 10)


def test_mim_via_count():
    cell = new_cell()
    passives.mim(cell, 10, 10, 0, 0)
    assert region(cell, "via3").count() == 24 * 24


def test_tiny_mim_is_refused():
    with pytest.raises(ValueError):
        passives.mim(new_cell(), 0.3, 0.3, 0, 0)


# ------------------------------------------------------------------ picture
@pytest.mark.parametrize("width, length", [(46.3, 5), (120, 20), (9.9, 1), (300, 50)])
def test_scale_bar_is_a_round_fifth(width, length):
    assert render.bar_length(width) == pytest.approx(length)


def test_render_refuses_a_missing_layout(tmp_path):
    with pytest.raises(SystemExit):
        render.render(str(tmp_path / "none.gds"), str(tmp_path / "none.png"))
