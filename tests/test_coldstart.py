# ==============================================================================
# test_coldstart.py   Time loop, sequencer copy and package constants
# ==============================================================================
import dataclasses
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import coldstart, timeloop  # noqa: E402

CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------ round-figure corner
CORNER = timeloop.Corner(
    name="round", f_ref=50e6, fastest_hz=1.8e9, slowest_hz=0.6e9,
    kvco_per_n_fastest=100e6, kvco_per_n_slowest=100e6, hold_v=0.8,
    window_low_v=0.3, window_high_v=1.5, icp=22e-6, r=4.5e3, c1=700e-12, c2=6.25e-12)


def settle(loop, band, n, cycles, **inputs):
    for _ in range(cycles):
        loop.cycle(band, n, **inputs)


def fb_hz(loop, band, n, cycles=20, **inputs):
    """Mean fb frequency over whole cycles, from the model's own edges."""
    edges = []
    for k in range(cycles):
        result = loop.cycle(band, n, **inputs)
        edges += [k * loop.corner.period + t for t in result.fb_edges]
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ==============================================================================
# tuning law
# ==============================================================================
def test_band_ends_and_bank_law():
    assert CORNER.band_hz(0) == pytest.approx(1.8e9)
    assert CORNER.band_hz(15) == pytest.approx(0.6e9)
    # period linear in the code: band 3 adds a fifth of the 15-step period
    assert 1 / CORNER.band_hz(3) == pytest.approx(1 / 1.8e9 + 3 * (1 / 0.6e9 - 1 / 1.8e9) / 15)


def test_ring_slows_as_vctrl_rises():
    # Vov is 0.5 V at 100 MHz/V, so half of it halves the frequency
    assert CORNER.ring_hz(4, 0.8) == pytest.approx(CORNER.band_hz(4))
    assert CORNER.ring_hz(4, 1.05) == pytest.approx(CORNER.band_hz(4) / 2)
    assert CORNER.ring_hz(4, 0.7) == pytest.approx(CORNER.band_hz(4) * 1.2)


def test_band_outside_bank_fails():
    with pytest.raises(timeloop.ParameterError):
        CORNER.band_hz(16)


# ==============================================================================
# time loop
# ==============================================================================
def test_fb_edges_at_the_hold_voltage():
    loop = timeloop.TimeLoop(CORNER)
    settle(loop, 5, 20, 3, hold=True)
    edges = []
    for k in range(10):
        result = loop.cycle(5, 20, hold=True, pump_en=False)
        edges += [k * CORNER.period + t for t in result.fb_edges]
    spacing = (edges[-1] - edges[0]) / (len(edges) - 1)
    assert spacing == pytest.approx(20 / CORNER.band_hz(5), rel=1e-6)


def test_whole_cycle_up_pulse_moves_charge_down():
    # With no fb edges the detector stays up for the whole cycle: the sink
    # takes Icp T, shared over C1 and C2 once R has settled.
    loop = timeloop.TimeLoop(CORNER, vctrl=0.8)
    loop.cycle(5, 20, en=False)
    settle(loop, 5, 20, 20, pump_en=False, en=False)
    expected = 0.8 - CORNER.icp * CORNER.period / (CORNER.c1 + CORNER.c2)
    assert loop.vctrl == pytest.approx(expected, abs=1e-6)
    assert loop.vc1 == pytest.approx(expected, abs=1e-6)


def test_frequency_error_decays():
    # Band 7 runs 7 % slow of 1 GHz at the hold voltage; the loop pulls fb onto fref.
    loop = timeloop.TimeLoop(CORNER, vctrl=0.8)
    start = fb_hz(timeloop.TimeLoop(CORNER, vctrl=0.8), 7, 20, pump_en=False)
    assert start / 50e6 - 1 == pytest.approx(-0.069, abs=0.002)
    # The phase error's tail decays with R C1 (3.2 us), so wait 16 us.
    settle(loop, 7, 20, 800)
    assert fb_hz(loop, 7, 20) == pytest.approx(50e6, rel=1e-4)
    assert loop.cycle(7, 20).pulse_s < 50e-12
    # the ring is slow there, so the loop must lower vctrl
    assert loop.vctrl < 0.8


def test_swapped_pump_sign_runs_away():
    # A pump whose up pulse sourced current would drive vctrl the wrong way.
    loop = timeloop.TimeLoop(dataclasses.replace(CORNER, detector_gain=1.0), vctrl=0.8)
    loop.pump_current = lambda: loop.detector * CORNER.icp
    settle(loop, 7, 20, 400)
    assert abs(fb_hz(loop, 7, 20) / 50e6 - 1) > 0.02


# ==============================================================================
# case files
# ==============================================================================
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_case_files_load(name):
    corner = timeloop.load(CASES / f"timeloop_{name}.toml")
    assert corner.name == name
    assert corner.band_hz(0) > corner.band_hz(15)


def test_case_file_without_a_figure_fails(tmp_path):
    text = (CASES / "timeloop_tt.toml").read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text("\n".join(line for line in text.splitlines() if not line.startswith("c1_pf")))
    with pytest.raises(timeloop.ParameterError, match="c1_pf"):
        timeloop.load(broken)


def test_case_file_figure_without_run_fails(tmp_path):
    text = (CASES / "timeloop_tt.toml").read_text()
    lines = [re.sub(r',\s*run = "[^"]*"', "", line) if line.startswith("icp_ua") else line
             for line in text.splitlines()]
    broken = tmp_path / "broken.toml"
    broken.write_text("\n".join(lines))
    with pytest.raises(timeloop.ParameterError, match="icp_ua names no run"):
        timeloop.load(broken)


def test_garbled_case_file_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("corner = \"tt\"\nfastest_mhz = { value = ")
    with pytest.raises(timeloop.ParameterError):
        timeloop.load(broken)


# ==============================================================================
# package constants
# ==============================================================================
@pytest.mark.parametrize("text, value", [("50", 50), ("1_000", 1000), ("3'd5", 5),
                                         ("4'b0101", 5), ("8'hff", 255), ("-7", -7)])
def test_literals(text, value):
    assert coldstart.literal(text) == value


def test_package_constants():
    values = coldstart.constants()
    assert values["BIAS_CYCLES"] * 20 == 1000
    assert values["HOLD_CYCLES"] * 20 == 2000
    assert (values["SETTLE_CYCLES"], values["WINDOW_CYCLES"], values["COUNT_TARGET"]) == (8, 32, 32)


def test_missing_constant_fails(tmp_path):
    text = (ROOT / "rtl" / "whexa_pkg.sv").read_text()
    package = tmp_path / "whexa_pkg.sv"
    package.write_text("\n".join(line for line in text.splitlines() if "CAL_REACH " not in line))
    with pytest.raises(coldstart.PackageError, match="CAL_REACH"):
        coldstart.constants(package)


def test_unreadable_constant_fails(tmp_path):
    text = (ROOT / "rtl" / "whexa_pkg.sv").read_text()
    package = tmp_path / "whexa_pkg.sv"
    package.write_text(text.replace("= 50;", "= BIAS_US * 50;"))
    with pytest.raises(coldstart.PackageError):
        coldstart.constants(package)


def test_missing_package_fails(tmp_path):
    with pytest.raises(coldstart.PackageError):
        coldstart.constants(tmp_path / "none.sv")


# ==============================================================================
# search and cold start
# ==============================================================================
def straddling(position):
    """CORNER scaled so that 1 GHz lies a share `position` of the step from
    band 6 up to band 5."""
    fast, slow = CORNER.band_hz(5), CORNER.band_hz(6)
    scale = 1e9 / (slow + position * (fast - slow))
    return dataclasses.replace(CORNER, fastest_hz=CORNER.fastest_hz * scale,
                               slowest_hz=CORNER.slowest_hz * scale)


def searched_band(corner, n=20):
    run = coldstart.start(corner, n)
    for _ in range(600):
        run.step()
        if run.sequencer.state == coldstart.TRACK:
            return run.sequencer.band
    raise AssertionError("search did not end")


@pytest.mark.parametrize("position, band", [(0.08, 6), (0.92, 5)])
def test_search_keeps_the_nearer_band_on_a_boundary(position, band):
    # The search ends on band 5, the last one still fast; its neighbour is
    # nearer when the target lies just above band 6.
    assert searched_band(straddling(position)) == band


def test_cold_start_at_round_figures():
    # bias 1 us, hold 2 us and four search steps of 0.8 us come first,
    # then at least four lock windows of 0.64 us
    time = coldstart.cold_start_us(CORNER, 20)
    assert 6.2 + 2.56 <= time < 12


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
@pytest.mark.parametrize("n", [16, 20, 24])
def test_cold_start_typed_corners(name, n):
    corner = timeloop.load(CASES / f"timeloop_{name}.toml")
    assert coldstart.cold_start_us(corner, n) < 20


def test_unreachable_target_fails():
    slow = dataclasses.replace(CORNER, fastest_hz=0.6e9, slowest_hz=0.2e9)
    with pytest.raises(coldstart.ColdStartError, match="calibration"):
        coldstart.cold_start_us(slow, 24)


def test_divide_ratio_outside_range_fails():
    with pytest.raises(coldstart.ColdStartError):
        coldstart.cold_start_us(CORNER, 25)
