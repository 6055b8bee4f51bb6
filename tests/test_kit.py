# ==============================================================================
# test_kit.py   Corner headers and ngspice log screening
# ==============================================================================
import pathlib
import sys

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
.subckt pfd vdd vss ref fb up up_b dn dn_b
X0 xup_x xup_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
C0 xup_x vss 1.2f
.ends
"""


def test_inner_net_in_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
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


def test_netlist_outside_signoff_takes_every_schematic(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    lines = kit.netlist(["pfd", "cp"]).splitlines()
    assert lines == [f".include {kit.ROOT / 'circuits' / 'pfd.spice'}",
                     f".include {kit.ROOT / 'circuits' / 'cp.spice'}"]


def test_netlist_missing_signoff_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(OSError):
        kit.netlist(["pfd"])
