# ==============================================================================
# test_layout_vco.py   Tests of the ring's netlist reading and placement
# ==============================================================================
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

# benches/vco.py has the same module name
SPEC = importlib.util.spec_from_file_location("vco_layout", ROOT / "layout" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

SCHEMATIC = (ROOT / "circuits" / "vco.spice").read_text()


def test_units_of_m_are_devices_of_their_own():
    flat = vco.flatten(vco.read_subcircuits(SCHEMATIC))
    units = [name for name in flat if name.startswith("xrt#")]
    assert len(units) == 16
    assert flat["xrt#16"].nets == ["rtail", "vbn", "vss", "vss"]
    assert "m" not in flat["xrt#1"].params


def test_inner_nets_take_their_instance_name():
    flat = vco.flatten(vco.read_subcircuits(SCHEMATIC))
    assert flat["xs2.xin_p"].nets[:3] == ["n2n", "n1p", "xs2.tail"]
    assert flat["xb_out_n.xcap3"].nets == ["out_n", "xb_out_n.bot3"]


def test_every_device_is_placed():
    drawing = vco.Drawing()
    assert drawing.devices.used == set(drawing.devices.flat)


def test_a_device_the_floorplan_lacks_fails(tmp_path):
    extra = "xextra  n1p  en  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15\n.ends vco"
    path = tmp_path / "vco.spice"
    path.write_text(SCHEMATIC.replace(".ends vco", extra))
    with pytest.raises(vco.LayoutError, match="xextra"):
        vco.Drawing(path)


def test_ring_tracks_are_alike_and_span_one_group():
    drawing = vco.Drawing()
    drawing.draw()
    lengths = {node: drawing.spans[node][1] - drawing.spans[node][0] for node in vco.RING}
    assert max(lengths.values()) - min(lengths.values()) < 0.01
    whole = drawing.ring_right - drawing.ring_left
    assert max(lengths.values()) < 0.5 * whole
    for group, _ in drawing.groups:
        rows = [drawing.track_of[node] for node in group]
        assert len(set(rows)) == 3


def test_ring_without_fixed_capacitor_draws(tmp_path):
    lines = [line for line in SCHEMATIC.splitlines() if not line.startswith("xfix")]
    path = tmp_path / "vco.spice"
    path.write_text("\n".join(lines) + "\n")
    drawing = vco.Drawing(path)
    drawing.draw()
    assert not any(".xfix" in name for name in drawing.devices.flat)
    assert drawing.devices.used == set(drawing.devices.flat)


def test_garbled_parameter_fails():
    with pytest.raises(vco.LayoutError, match="unparsed"):
        vco.read_subcircuits(SCHEMATIC.replace("w=24  l=0.5", "w=24u0  l=0.5", 1))


def test_fingers_keep_the_width():
    element = vco.Element("x", ["d", "g", "s", "b"], "nfet_01v8", {"w": 24.0, "l": 0.5})
    count, width = vco.fingers(element, 2.0)
    assert (count, width) == (12, 2.0)
    element.params["w"] = 5.0
    count, width = vco.fingers(element, 2.0)
    assert count == 3 and count * width == pytest.approx(5.0, rel=0.01)
