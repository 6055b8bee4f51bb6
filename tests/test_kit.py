# ==============================================================================
# test_kit.py   Corner headers and ngspice log screening
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kit  # noqa: E402

CLEAN_LOG = """Circuit: ring
Warning: Dynamic gmin stepping failed
span0 = 1.176500e-09
"""


def test_clean_log_has_no_failures():
    assert kit.failures(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: measure  span12  trig(TARG) : out of interval",
    " meas tran span12 trig v(a) val=0.9 rise=10 targ v(a) val=0.9 rise=30 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 3.2e-08",
    "tran simulation(s) aborted",
])
def test_failed_runs_are_caught(line):
    assert kit.failures(CLEAN_LOG + line + "\n") == [line]


@pytest.mark.parametrize("name, process, rescap", [("tt", "tt", "typical"), ("ss", "ss", "high"),
                                                   ("ff", "ff", "low")])
def test_header_names_existing_model_files(name, process, rescap, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("WHEXA_CORNER", name)
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    text = kit.header("test").read_text()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert all(pathlib.Path(path).is_file() for path in includes)
    assert f"corners/{process}.spice" in text and f"res_{rescap}__cap_{rescap}" in text
    assert f".param vdd={kit.CORNERS[name][1]:g}" in text


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("WHEXA_CORNER", "nokit")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(kit.SimulationError):
        kit.corner()


def test_missing_standard_cell_fails():
    with pytest.raises(kit.SimulationError):
        kit.std_cells(["sky130_fd_sc_hd__nokit_1"])


# ------------------------------------------------------------------ inner nets
EXTRACTED = """* extracted pfd
.subckt pfd vdd vss ref fb en up up_b dn dn_b
X0 xup_x xup_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 xup_x vss 1.2f
.ends
"""


def test_inner_net_in_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(kit, "drawn", dict)
    assert kit.inner("pfd", "xup.x") == "xup.x"


def test_inner_net_once_extracted(monkeypatch, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert kit.inner("pfd", "xup.x") == "xup_x"


def test_inner_net_missing_fails(monkeypatch, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(kit.SimulationError):
        kit.inner("pfd", "xdn.x")
    with pytest.raises(kit.SimulationError):
        kit.inner("cp", "xup.x")


# ------------------------------------------------------------------ cell netlists
def test_netlist_takes_unlisted_cells_from_their_schematics(monkeypatch, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt pfd vdd vss\n.ends\n.SUBCKT cp vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    lines = kit.netlist(["bias", "pfd", "cp", "lpf"], ["whexa"]).splitlines()
    assert lines == [f".include {path}",
                     f".include {kit.ROOT / 'circuits' / 'bias.spice'}",
                     f".include {kit.ROOT / 'circuits' / 'lpf.spice'}",
                     f".include {kit.ROOT / 'circuits' / 'whexa.spice'}"]


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def tree(tmp_path, monkeypatch, config, extracted=()):
    """A repository root holding config as its sign-off configuration and the named pex files."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "whexa.toml").write_text((CASES / config).read_text())
    (tmp_path / "build" / "pex").mkdir(parents=True)
    for cell in extracted:
        (tmp_path / "build" / "pex" / f"{cell}.spice").write_text(EXTRACTED)
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return tmp_path


def test_drawn_cells_are_those_of_the_signoff_configuration():
    assert kit.drawn() == {"pfd": kit.ROOT / "build/pex/pfd.spice",
                           "cp": kit.ROOT / "build/pex/cp.spice"}


def test_netlist_outside_signoff_takes_drawn_cells_extracted(monkeypatch, tmp_path):
    root = tree(tmp_path, monkeypatch, "kit_drawn.toml", ["pfd", "cp"])
    lines = kit.netlist(["bias", "pfd", "cp", "lpf"], ["whexa"]).splitlines()
    assert lines == [f".include {root / 'circuits' / 'bias.spice'}",
                     f".include {root / 'build' / 'pex' / 'pfd.spice'}",
                     f".include {root / 'build' / 'pex' / 'cp.spice'}",
                     f".include {root / 'circuits' / 'lpf.spice'}",
                     f".include {root / 'circuits' / 'whexa.spice'}"]


def test_inner_net_outside_signoff_reads_the_extracted_cell(monkeypatch, tmp_path):
    tree(tmp_path, monkeypatch, "kit_drawn.toml", ["pfd", "cp"])
    assert kit.inner("pfd", "xup.x") == "xup_x"


@pytest.mark.parametrize("cell", ["pfd", "cp"])
def test_missing_extracted_netlist_fails(cell, monkeypatch, tmp_path):
    tree(tmp_path, monkeypatch, "kit_drawn.toml", {"pfd", "cp"} - {cell})
    with pytest.raises(kit.SimulationError, match="make layout"):
        kit.netlist(["bias", "pfd", "cp"])
    if cell == "pfd":
        with pytest.raises(kit.SimulationError):
            kit.inner("pfd", "xup.x")


def test_drawn_cell_without_extracted_path_fails(monkeypatch, tmp_path):
    tree(tmp_path, monkeypatch, "kit_drawn_garbled.toml")
    with pytest.raises(kit.SimulationError):
        kit.netlist(["pfd"])


def test_missing_signoff_configuration_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(kit.SimulationError):
        kit.netlist(["bias"])


def test_netlist_missing_signoff_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        kit.netlist(["pfd"])


# ------------------------------------------------------------------ stop at an edge
def square_deck(stop, tail, name):
    """RC-filtered 100 MHz square wave whose rising crossings of 0.5 V fall
    near 1.69 + 10 k ns."""
    return f"""square wave through an RC
v1  a  0  pulse(0 1 1n 0.1n 0.1n 4.9n 10n)
r1  a  b  1k
c1  b  0  1p
{stop}
.control
tran 1p {tail} 0 20p
wrdata {name}.txt v(b)
.endc
.end
"""


def test_stop_at_ends_the_run_on_its_edge_and_keeps_the_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kit.run(square_deck("", "200n", "full"), "test", "full")
    kit.run(square_deck(kit.stop_at("v(b)", 0.5, 5), "200n", "cut"), "test", "cut")
    full = np.loadtxt(tmp_path / "full.txt")
    cut = np.loadtxt(tmp_path / "cut.txt")
    assert 41.7e-9 < cut[-1, 0] < 41.9e-9
    assert np.array_equal(cut, full[:len(cut)])


def test_stop_at_counts_from_its_start_time(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kit.run(square_deck(kit.stop_at("v(b)", 0.5, 2, after=25e-9), "200n", "late"), "test", "late")
    assert 41.7e-9 < np.loadtxt(tmp_path / "late.txt")[-1, 0] < 41.9e-9


def test_stop_edge_that_never_comes_fails_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(kit.SimulationError):
        kit.run(square_deck(kit.stop_at("v(b)", 0.5, 5), "30n", "short"), "test", "short")


@pytest.mark.parametrize("rise", [0, -1, 2.5, "3"])
def test_stop_needs_a_whole_count(rise):
    with pytest.raises(kit.SimulationError):
        kit.stop_at("v(b)", 0.5, rise)
