# ==============================================================================
# test_circuits.py   Netlist rules for every circuit file
# ==============================================================================
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
KIT_PREFIX = "sky130_fd_pr__"


def logical_lines(path):
    """Continuation lines joined, comments and trailing $ notes removed."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def instances(path):
    return [line for line in logical_lines(path) if line[0].lower() == "x"]


def own_subcircuits():
    names = set()
    for path in CIRCUITS:
        names |= {line.split()[1].lower() for line in logical_lines(path)
                  if line.lower().startswith(".subckt")}
    return names


def test_circuits_exist():
    assert CIRCUITS, "no circuit files"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_banner_and_subcircuit_name(path):
    text = path.read_text().splitlines()
    assert text[0].startswith("* ====") and text[1].startswith(f"* {path.name}")
    names = [line.split()[1] for line in logical_lines(path) if line.lower().startswith(".subckt")]
    assert path.stem in names, f"{path.name} defines no subcircuit {path.stem}"
    assert all(name == path.stem or name.startswith(path.stem + "_") for name in names)


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_no_ideal_elements(path):
    # Only kit devices, own subcircuits and cw_* wire loads may appear.
    for line in logical_lines(path):
        first = line[0].lower()
        if line.startswith("."):
            assert not line.lower().startswith(".include"), f"{path.name}: {line}"
            continue
        if first == "c":
            assert line.lower().startswith("cw_"), f"{path.name}: bare capacitor {line}"
            continue
        assert first == "x", f"{path.name}: element other than a kit device: {line}"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_multipliers(path):
    # The kit's mult only scales mismatch in ngspice, and m= on an own subcircuit can be dropped.
    own = own_subcircuits()
    for line in instances(path):
        model = [word for word in line.split()[1:] if "=" not in word][-1].lower()
        assert model.startswith(KIT_PREFIX) or model in own, f"{path.name}: unknown {model}"
        assert not re.search(r"\bmult\s*=", line), f"{path.name}: mult= does not multiply: {line}"
        if model in own:
            assert not re.search(r"\bm\s*=", line), f"{path.name}: m= on an own subcircuit: {line}"


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_junction_areas(path):
    for line in instances(path):
        if re.search(r"sky130_fd_pr__[np]fet", line):
            for key in ("as", "ad", "ps", "pd"):
                assert re.search(rf"\b{key}\s*=", line), f"{path.name}: no {key} in {line}"


# ------------------------------------------------------------------ detector instances
PLACES_PFD = [ROOT / "circuits" / "whexa.spice"] + sorted((ROOT / "benches").glob("*.py"))


def test_every_detector_instance_has_its_ports():
    definition = next(line for line in logical_lines(ROOT / "circuits" / "pfd.spice")
                      if line.lower().startswith(".subckt pfd "))
    ports = len(definition.split()) - 2
    found = 0
    for path in PLACES_PFD:
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == "xpfd" and words[-1].lower() == "pfd":
                found += 1
                assert len(words) - 2 == ports, f"{path.name}: {line}"
    assert found >= 6


def test_behavioural_detector_has_the_same_ports():
    def ports(path):
        return next(line for line in logical_lines(path) if line.lower().startswith(".subckt pfd ")).split()[2:]
    assert ports(ROOT / "benches" / "behavioural" / "pfd.spice") == ports(ROOT / "circuits" / "pfd.spice")
