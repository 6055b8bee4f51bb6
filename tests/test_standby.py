# ==============================================================================
# test_standby.py   Tests of the power-down supply current bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kit      # noqa: E402
import phase    # noqa: E402
import standby  # noqa: E402

PERIOD = 20e-9
T = np.linspace(0, 4 * PERIOD, 4001)


def pulses(height, width):
    """A current of height during the first width of every period, else zero."""
    return np.where(np.mod(T, PERIOD) < width, height, 0.0)


# ------------------------------------------------------------------ mean currents
def test_mean_of_a_steady_and_a_pulsed_current():
    # 10 uA for a quarter of each period averages 2.5 uA, beside a steady 5 uA.
    means, total = standby.mean_currents(
        T, {"cp": np.full_like(T, 5e-6), "pfd": pulses(10e-6, PERIOD / 4)}, PERIOD, 3 * PERIOD)
    assert means["cp"] == pytest.approx(5e-6, rel=1e-6)
    assert means["pfd"] == pytest.approx(2.5e-6, rel=2e-3)
    assert total == pytest.approx(7.5e-6, rel=2e-3)


def test_sign_of_a_current_is_kept():
    means, total = standby.mean_currents(
        T, {"vco": np.full_like(T, -1e-6), "bias": np.full_like(T, 3e-6)}, 0.0, 4 * PERIOD)
    assert means["vco"] == pytest.approx(-1e-6)
    assert total == pytest.approx(2e-6)


def test_window_between_samples_is_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    means, _ = standby.mean_currents(t, {"cp": np.array([0.0, 0.0, 2.0])}, 1.0, 2.0)
    assert means["cp"] == pytest.approx(1.0)
    means, _ = standby.mean_currents(t, {"cp": np.array([0.0, 0.0, 2.0])}, 0.5, 1.5)
    assert means["cp"] == pytest.approx(0.25)


@pytest.mark.parametrize("time, currents, start, stop", [
    (T, {"cp": np.zeros_like(T)}, PERIOD, 5 * PERIOD),
    (T, {"cp": np.zeros_like(T)}, 2 * PERIOD, PERIOD),
    (T, {"cp": np.zeros(10)}, 0.0, PERIOD),
    (T, {"cp": np.full_like(T, np.nan)}, 0.0, PERIOD),
    (T, {}, 0.0, PERIOD),
    (T[::-1], {"cp": np.zeros_like(T)}, 0.0, PERIOD),
])
def test_mean_refuses_bad_input(time, currents, start, stop):
    with pytest.raises(standby.MeasurementError):
        standby.mean_currents(time, currents, start, stop)


def test_garbled_current_file_fails(tmp_path):
    path = tmp_path / "standby_currents.txt"
    path.write_text("0 1e-6 0 2e-6\n1e-9 1e-6 1e-9\n")
    with pytest.raises(ValueError):
        phase.read_wrdata(path, ["i(vi_cp)", "i(vi_pfd)"])


# ------------------------------------------------------------------ top netlist
TOP = """* top
.subckt whexa vdd vss ref_clk en
+ clk_out
xbias  vdd vss en ib  bias
xlpf   vctrl vc1 vss  lpf
xcp    vdd vss ib vctrl en  cp   $ pump
cw_ref ref_clk vss 15f
.ends whexa
"""


def test_each_block_gets_its_own_supply():
    lines, blocks = standby.top_body(TOP)
    assert blocks == ["bias", "cp"]
    assert "xbias vdd_bias vss en ib bias" in lines
    assert "xcp vdd_cp vss ib vctrl en cp" in lines
    assert "xlpf vctrl vc1 vss lpf" in lines
    assert "cw_ref ref_clk vss 15f" in lines
    assert not any(line.startswith("+") for line in lines)


def test_top_that_places_a_block_twice_fails():
    with pytest.raises(kit.SimulationError):
        standby.top_body(TOP.replace("xcp ", "xbias2 vdd vss en ib bias\nxcp "))


def test_missing_top_fails():
    with pytest.raises(kit.SimulationError):
        standby.top_body(TOP.replace("whexa", "other"))
