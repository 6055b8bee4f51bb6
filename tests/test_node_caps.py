# ==============================================================================
# test_node_caps.py   Tests of the ring nodes' capacitance sums
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import node_caps  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "vco_caps" / "extracted.spice"


def test_values_with_their_scales():
    assert node_caps.value("2.5f") == pytest.approx(2.5e-15)
    assert node_caps.value("3e-15") == pytest.approx(3e-15)
    assert node_caps.value("0.2pF") == pytest.approx(2e-13)
    assert node_caps.value("12fF") == pytest.approx(12e-15)


def test_garbled_value_fails():
    with pytest.raises(node_caps.CapacitanceError):
        node_caps.value("12x")


def test_sums_of_a_known_netlist():
    wiring, junctions = node_caps.extracted(CASE.read_text())
    # coupling counts on both of its nets
    assert wiring["n1p"] == pytest.approx(12.0)
    assert wiring["n1n"] == pytest.approx(11.5)
    assert wiring["out_p"] == pytest.approx(12.0)
    assert wiring["vbn"] == pytest.approx(30.0)
    # drain of X0 and source of X7 on n1p
    assert junctions["n1p"] == pytest.approx([0.78, 6.58])
    assert junctions["n1n"] == pytest.approx([0.58, 4.58])


def test_spread_in_both_orders():
    assert node_caps.spread([10.0, 11.0]) == pytest.approx(0.1)
    assert node_caps.spread([11.0, 10.0]) == pytest.approx(0.1)


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C"))
    with pytest.raises(node_caps.CapacitanceError, match="no wiring"):
        node_caps.extracted(text)


def test_netlist_without_vco_fails():
    with pytest.raises(node_caps.CapacitanceError, match="no subcircuit"):
        node_caps.extracted(CASE.read_text().replace(".subckt vco ", ".subckt other "))


def test_schematic_junctions_count_every_unit():
    text = """.subckt vco vdd vss vbn rep
xrt  rtail  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=6  l=0.5  as=1.74  ad=1.74  ps=12.58  pd=12.58  m=16
xa4  vbn    amir vss  vss  sky130_fd_pr__nfet_01v8  w=16 l=2    as=4.64  ad=4.64  ps=32.58  pd=32.58
.ends vco
"""
    found = node_caps.schematic(text, ["rtail", "vbn"])
    assert found["rtail"] == pytest.approx([16 * 1.74, 16 * 12.58])
    assert found["vbn"] == pytest.approx([4.64, 32.58])
