# ==============================================================================
# test_layout_reduce.py   Merging of parallel extracted fingers
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def mos(name, drain, gate, source, ad, as_, w=5, l=0.5, model=NFET):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} pd={2 * ad + 2} "
            f"as={as_} ps={2 * as_ + 2} w={w} l={l}\n")


def test_swapped_fingers_merge_with_areas_on_their_own_nets():
    lines = [".subckt cell a b g vss\n",
             mos("X1", "a", "g", "b", 0.9, 1.8),
             mos("X2", "b", "g", "a", 0.9, 0.6),
             "C1 a vss 1e-15\n", ".ends cell\n"]
    out, before, after = reduce.reduce(lines)
    assert (before, after) == (2, 1)
    merged = [line for line in out if line.startswith("X")]
    assert len(merged) == 1
    fields = dict(item.split("=") for item in merged[0].split()[6:])
    assert merged[0].split()[1:5] == ["a", "g", "b", "vss"]
    assert float(fields["ad"]) == pytest.approx((0.9 + 0.6) / 2)
    assert float(fields["as"]) == pytest.approx((1.8 + 0.9) / 2)
    assert fields["m"] == "2"
    assert "C1 a vss 1e-15\n" in out and out[0].startswith(".subckt")


@pytest.mark.parametrize("other", [
    mos("X2", "a", "h", "b", 0.9, 0.9),
    mos("X2", "a", "g", "b", 0.9, 0.9, w=2.5),
    mos("X2", "a", "g", "b", 0.9, 0.9, l=1),
    mos("X2", "a", "g", "c", 0.9, 0.9),
    mos("X2", "a", "g", "b", 0.9, 0.9, model="sky130_fd_pr__nfet_01v8_lvt"),
])
def test_unlike_fingers_stay_apart(other):
    out, before, after = reduce.reduce([mos("X1", "a", "g", "b", 0.9, 0.9), other])
    assert (before, after) == (2, 2)
    assert not any(" m=" in line for line in out)


def test_passives_pass_through():
    line = "X7 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=80\n"
    assert reduce.reduce([line]) == ([line], 0, 0)


@pytest.mark.parametrize("line", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=2 as=0.9 w=5 l=0.5\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=2 as=0.9 ps=2 w=5 l=0.5\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=2 as=0.9 ps=2 w=5 l=0.5 junk\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=2 as=0.9 ps=2 w=5 l=0.5 m=2\n",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce([line])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        reduce.main(["reduce.py", str(source), str(tmp_path / "out.spice")])
