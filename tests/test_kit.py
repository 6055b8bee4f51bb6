# ==============================================================================
# test_kit.py   Corner headers, log screening, ring fixture and band search
# ==============================================================================
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import kit  # noqa: E402
from model import coldstart  # noqa: E402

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
                           "cp": kit.ROOT / "build/pex/cp.spice",
                           "vco": kit.ROOT / "build/pex/vco.spice"}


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


def test_decks_run_at_once_equal_the_same_decks_run_alone(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kit.run(square_deck("", "60n", "alone"), "test", "alone")
    logs = kit.run_all({name: square_deck("", stop, name)
                        for name, stop in (("one", "60n"), ("two", "30n"), ("three", "60n"))}, "test")
    assert sorted(logs) == ["one", "three", "two"]
    alone = np.loadtxt(tmp_path / "alone.txt")
    assert np.array_equal(np.loadtxt(tmp_path / "one.txt"), alone)
    assert np.array_equal(np.loadtxt(tmp_path / "three.txt"), alone)
    assert 29.9e-9 < np.loadtxt(tmp_path / "two.txt")[-1, 0] <= 30e-9


def test_a_failed_deck_among_several_fails_the_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = {"good": square_deck("", "30n", "good"),
             "short": square_deck(kit.stop_at("v(b)", 0.5, 5), "30n", "short")}
    with pytest.raises(kit.SimulationError, match="short"):
        kit.run_all(decks, "test")
    assert (tmp_path / "good.txt").exists()


@pytest.mark.parametrize("decks, jobs", [({}, 2), ({"a": "deck"}, 0), ({"a": "deck"}, 1.5)])
def test_run_all_refuses_no_decks_or_a_garbled_job_count(decks, jobs):
    with pytest.raises(kit.SimulationError):
        kit.run_all(decks, "test", jobs)


@pytest.mark.parametrize("count, parts, sizes", [(16, 4, [4, 4, 4, 4]), (20, 4, [5, 5, 5, 5]),
                                                 (14, 4, [3, 4, 3, 4]), (3, 4, [1, 1, 1]),
                                                 (7, 1, [7])])
def test_split_keeps_every_item_once_in_order(count, parts, sizes):
    pieces = kit.split(range(count), parts)
    assert [len(piece) for piece in pieces] == sizes
    assert [item for piece in pieces for item in piece] == list(range(count))


@pytest.mark.parametrize("parts", [0, -2, 2.0])
def test_split_refuses_a_garbled_count_of_parts(parts):
    with pytest.raises(kit.SimulationError):
        kit.split(range(4), parts)


@pytest.mark.parametrize("rise", [0, -1, 2.5, "3"])
def test_stop_needs_a_whole_count(rise):
    with pytest.raises(kit.SimulationError):
        kit.stop_at("v(b)", 0.5, rise)


# ------------------------------------------------------------------ ring fixture
def test_fixture_starts_the_ring_from_an_edge_of_en():
    deck = kit.ring_fixture(1.8, 5, cells="* cells")
    en = re.search(r"^ven\s+d_en\s+0\s+pwl\(([^)]*)\)", deck, re.M).group(1).split()
    assert [float(value) for value in en] == pytest.approx(
        [0, 0, kit.EN_RISE_S, 0, kit.EN_RISE_S + kit.EN_EDGE_S, 1.8])
    held = kit.ring_fixture(1.8, 5, enable="high", cells="* cells")
    assert re.search(r"^ven\s+d_en\s+0\s+dc 1.8$", held, re.M)


@pytest.mark.parametrize("band, bits", [(5, [1.8, 0, 1.8, 0]), (10, [0, 1.8, 0, 1.8]), (15, [1.8] * 4)])
def test_fixture_sets_each_band_bit(band, bits):
    deck = kit.ring_fixture(1.8, band, cells="* cells")
    for bit, volts in enumerate(bits):
        level = re.search(rf"^vband{bit}\s+d_band{bit}\s+0\s+dc\s+(\S+)$", deck, re.M).group(1)
        assert float(level) == volts


def test_fixture_loads_the_ring_as_the_top_does():
    deck = kit.ring_fixture(1.8, cells="* cells")
    assert len(re.findall(r"^xo\d\s+clk_out .*sky130_fd_sc_hd__clkbuf_4$", deck, re.M)) == 4
    assert re.search(r"^cwout\s+clk_out\s+0\s+100f$", deck, re.M)
    assert re.search(r"^xdiv\s+vload 0 clk_div .* prescaler$", deck, re.M)
    ring = re.search(r"^xvco\s+(.*)\s+vco$", deck, re.M).group(1).split()
    assert ring[-6:] == kit.RING_NODES
    top = (ROOT / "circuits" / "whexa.spice").read_text()
    assert re.search(r"^xvco\s.*" + r"\s+".join(kit.RING_NODES) + r"\s+vco$", top, re.M)


@pytest.mark.parametrize("band, enable", [(16, "edge"), (-1, "edge"), (2.0, "edge"), (3, "low")])
def test_fixture_refuses_a_garbled_band_or_enable(band, enable):
    with pytest.raises(kit.SimulationError):
        kit.ring_fixture(1.8, band, enable, cells="* cells")


# ------------------------------------------------------------------ band search
WINDOW = 32
TARGET = 32


def counts_with(pair):
    """Falling counts with bands 7 and 8 set to pair, so the search ends on them."""
    counts = np.array([60, 56, 52, 48, 44, 40, 37, 0, 0, 27, 25, 23, 21, 19, 17, 15])
    counts[7], counts[8] = pair
    return counts


def sequencer_band(counts):
    """Band kept by the logic's cycle-by-cycle copy in model.coldstart, which
    counts fb edges at counts[band] per window."""
    values = coldstart.constants()
    sequencer = coldstart.Sequencer(values)
    edges = 0
    for _ in range(2000):
        if sequencer.outputs.en:
            edges += int(counts[sequencer.outputs.band])
        sequencer.clock(edges // values["WINDOW_CYCLES"], False)
        if sequencer.state == coldstart.TRACK:
            return sequencer.band
    raise AssertionError("the sequencer copy did not reach TRACK")


def test_search_counts_of_known_frequencies():
    frequencies = np.full(16, 1.0e9)
    frequencies[0], frequencies[1] = 1.03e9, 0.985e9
    counts = kit.search_counts(frequencies, 20, WINDOW)
    assert list(counts[:3]) == [33, 32, 32]
    assert kit.search_counts(frequencies, 16, WINDOW)[2] == 40
    assert kit.search_counts(frequencies, 24, WINDOW)[2] == 27


def test_search_counts_with_missing_or_garbled_scan_fail():
    frequencies = np.full(16, 1e9)
    frequencies[3] = np.nan
    with pytest.raises(kit.SimulationError):
        kit.search_counts(frequencies, 20, WINDOW)
    frequencies[3] = -1e9
    with pytest.raises(kit.SimulationError):
        kit.search_counts(frequencies, 20, WINDOW)
    with pytest.raises(kit.SimulationError):
        kit.search_counts(np.full(16, 1e9), 0, WINDOW)


@pytest.mark.parametrize("pair, kept, other", [
    ((35, 30), 8, 7),     # slower band nearer
    ((34, 29), 7, 8),     # faster band nearer
    ((34, 30), 7, 8),     # tie, the faster band
])
def test_search_keeps_nearer_of_last_pair(pair, kept, other):
    counts = counts_with(pair)
    assert kit.searched_bands(counts, TARGET) == (kept, other)
    assert sequencer_band(counts) == kept


@pytest.mark.parametrize("pair, kept, other", [((36, 31), 9, 8), ((34, 29), 8, 9), ((35, 29), 8, 9)])
def test_search_compares_kept_trial_when_last_trial_is_slow(pair, kept, other):
    # Bands 8 and 9: the last trial (9) counts low and is compared with the kept band 8.
    counts = np.array([60, 56, 52, 48, 44, 40, 38, 37, 0, 0, 25, 23, 21, 19, 17, 15])
    counts[8], counts[9] = pair
    assert kit.searched_bands(counts, TARGET) == (kept, other)
    assert sequencer_band(counts) == kept


def test_search_where_no_band_or_every_band_counts_high():
    slow = np.arange(31, 15, -1)
    assert kit.searched_bands(slow, TARGET) == (0, 1)
    assert sequencer_band(slow) == 0
    fast = np.arange(60, 44, -1)
    assert kit.searched_bands(fast, TARGET) == (15, None)
    assert sequencer_band(fast) == 15


def test_search_agrees_with_sequencer_copy():
    rng = np.random.default_rng(25)
    for trial in range(60):
        counts = np.sort(rng.integers(15, 60, 16))[::-1] if trial % 2 else rng.integers(20, 45, 16)
        assert kit.searched_bands(counts, TARGET)[0] == sequencer_band(counts), counts


def test_search_with_garbled_counts_fails():
    for counts in (np.arange(40, 25, -1), np.linspace(40, 25, 16), np.full((4, 4), 32),
                   np.append(np.arange(40, 25, -1), -1)):
        with pytest.raises(kit.SimulationError):
            kit.searched_bands(counts, TARGET)
    with pytest.raises(kit.SimulationError):
        kit.searched_bands(np.arange(40, 24, -1), 0)




def test_lazy_search_counts_only_the_bands_that_the_logic_counts():
    counts = [60, 56, 52, 48, 44, 40, 37, 34, 30, 27, 25, 23, 21, 19, 17, 15]
    asked = []

    def count(band):
        asked.append(band)
        return counts[band]

    assert kit.searched_bands(count, TARGET) == kit.searched_bands(np.array(counts), TARGET) == (7, 8)
    assert asked == [8, 4, 6, 7]
    with pytest.raises(kit.SimulationError):
        kit.searched_bands(lambda band: float(counts[band]), TARGET)


def test_search_band_follows_the_counts_not_the_nearest_frequency():
    # Band 4 counts 33, band 5 32 and band 6 also 32, so the search ends on
    # bands 4 and 5 and keeps band 5, while band 6 is nearer 1 GHz in frequency.
    frequencies = 1.25e9 / 1.045 ** np.arange(16)
    frequencies[4:7] = [1.04e9, 1.012e9, 0.99e9]
    assert int(np.argmin(np.abs(frequencies - 1e9))) == 6
    assert kit.search_band(frequencies, 20) == (5, 4)
    assert kit.search_band(lambda band: frequencies[band], 20) == (5, 4)


@pytest.mark.parametrize("frequencies", [np.full(15, 1e9), np.append(np.full(15, 1e9), np.nan),
                                         np.append(np.full(15, 1e9), -1e9)])
def test_search_band_refuses_a_garbled_scan(frequencies):
    with pytest.raises(kit.SimulationError):
        kit.search_band(frequencies, 20)


@pytest.mark.parametrize("value", [np.nan, -1e9, 0.0])
def test_search_band_refuses_a_garbled_band_when_it_is_counted(value):
    # Band 8 is the search's first trial.
    with pytest.raises(kit.SimulationError):
        kit.search_band(lambda band: value if band == 8 else 1e9, 20)


# ------------------------------------------------------------------ ring runs
def test_ring_run_lines_set_the_band_bits_and_vctrl():
    text = kit.ring_run_lines(kit.RingRun("scan05", 5, 0.8123456), 1.8)
    assert "alter vband0 dc = 1.8" in text and "alter vband2 dc = 1.8" in text
    assert "alter vband1 dc = 0" in text and "alter vband3 dc = 0" in text
    assert "alter vctrl dc = 0.812346" in text
    assert f"tran 1p {kit.EN_RISE_S + kit.SCAN_STOP_S:.6e} 0 {kit.SCAN_MAX_STEP_S:g}" in text
    assert text.endswith("wrdata scan05.txt v(clk_div)")


def square_file(folder, name, hz, stop, vdd=1.8, points=40):
    time = np.linspace(0, stop, int(stop * hz * points) + 1)
    volts = np.where(np.mod(time * hz, 1.0) < 0.5, vdd, 0.0)
    np.savetxt(folder / f"{name}.txt", np.column_stack([time, volts]))


@pytest.mark.parametrize("hz", [0.6e9, 1.3e9])
def test_ring_run_frequency_known_answer(tmp_path, hz):
    run = kit.RingRun("scan00", 0, 0.8)
    square_file(tmp_path, run.name, hz, kit.EN_RISE_S + run.stop)
    assert kit.ring_run_frequency(run, tmp_path, 1.8) == pytest.approx(hz, rel=2e-3)


def test_ring_run_frequency_needs_its_cycles(tmp_path):
    run = kit.RingRun("scan15", 15, 0.8)
    square_file(tmp_path, run.name, 50e6, kit.EN_RISE_S + run.stop)
    with pytest.raises(kit.SimulationError, match="scan15"):
        kit.ring_run_frequency(run, tmp_path, 1.8)


@pytest.mark.parametrize("text", ["", "0 0.0 1.8\n1e-9 1.8 0.0\n", "time clk\nnan nan\n"])
def test_ring_run_frequency_refuses_a_garbled_file(tmp_path, text):
    run = kit.RingRun("scan03", 3, 0.8)
    (tmp_path / "scan03.txt").write_text(text)
    with pytest.raises(kit.SimulationError, match="scan03"):
        kit.ring_run_frequency(run, tmp_path, 1.8)


def test_ring_run_frequency_refuses_a_missing_file(tmp_path):
    with pytest.raises(kit.SimulationError, match="scan07"):
        kit.ring_run_frequency(kit.RingRun("scan07", 7, 0.8), tmp_path, 1.8)


# ------------------------------------------------------------------ core slots
def test_core_slots_hold_at_most_their_count(tmp_path):
    import threading
    import time as clock
    held, peak, lock = [], [0], threading.Lock()

    def work():
        with kit.core_slot(2, tmp_path) as index:
            with lock:
                held.append(index)
                peak[0] = max(peak[0], len(held))
            clock.sleep(0.3)
            with lock:
                held.remove(index)

    threads = [threading.Thread(target=work) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert peak[0] == 2 and not held


def test_a_core_slot_is_freed_when_its_block_raises(tmp_path):
    with pytest.raises(RuntimeError):
        with kit.core_slot(1, tmp_path):
            raise RuntimeError("run failed")
    with kit.core_slot(1, tmp_path) as index:
        assert index == 0
