# ==============================================================================
# test_loop.py   Band choice, stand-in and short-run figures of the loop bench
# ==============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kit   # noqa: E402
import loop  # noqa: E402

HOLD = 0.8
GAIN = 2e9     # Hz/V, ring slowing as vctrl rises


def ring(monkeypatch, scan, lag=50e-12):
    """Straight tuning curves through scan at the hold voltage, in place of the
    runs, and tune runs whose fb edge after the pump-off cycles follows the
    rate. Returns the tune runs' (vctrl, ref_delay) in order."""
    monkeypatch.setattr(kit, "hold_voltage", lambda bench, vdd: HOLD)
    monkeypatch.setattr(loop, "band_frequencies", lambda vdd, vctrl, behavioural: np.array(scan))
    monkeypatch.setattr(loop, "ring_gain", lambda vdd, band, vctrl, behavioural: GAIN)
    runs, rates = [], {}

    def fb_frequency(vdd, band, vctrl, estimate, behavioural, name, ref_delay=0.0):
        runs.append((vctrl, ref_delay))
        rates[name] = (scan[band] - GAIN * (vctrl - HOLD)) / loop.N
        return rates[name]

    def pump_off_edge(vdd, path, ref_delay):
        rate = rates[pathlib.Path(path).stem]
        return loop.RESET_RELEASE + 6 * loop.F_REF / rate * (loop.PERIOD - 1e-9), lag
    monkeypatch.setattr(loop, "fb_frequency", fb_frequency)
    monkeypatch.setattr(loop, "pump_off_edge", pump_off_edge)
    return runs


def test_lock_point_is_in_the_band_that_the_search_keeps(monkeypatch):
    # Band 6 is nearest 1 GHz, but bands 5 and 6 both count 32 and the
    # search ends on bands 4 and 5, so it keeps band 5.
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[4:7] = [1.04e9, 1.012e9, 0.99e9]
    ring(monkeypatch, scan)
    point = loop.lock_point(1.8)
    assert point["band"] == 5 == kit.search_band(scan, loop.N)[0]
    assert point["vctrl"] == pytest.approx(HOLD + 12e6 / GAIN, abs=2e-4)
    assert abs(point["preset_error"]) <= loop.TOLERANCE


def test_lock_point_places_the_reference_of_its_last_run(monkeypatch):
    # The first run is 4 % fast with its reference at zero delay, and the
    # second lands on the rate with its reference where the step puts it.
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[4:7] = [1.04e9, 1.012e9, 0.99e9]
    runs = ring(monkeypatch, scan)
    point = loop.lock_point(1.8)
    assert len(runs) == point["tune_runs"] == 2
    assert runs[0][1] == 0.0
    t_fb = loop.RESET_RELEASE + 6 * (loop.PERIOD - 1e-9)
    placed = (t_fb - loop.STEP - 50e-12) % loop.PERIOD
    assert runs[1][1] == pytest.approx(placed, abs=1e-12)
    assert point["tune_delay"] == runs[1][1]
    assert point["kvco_over_n"] == pytest.approx(GAIN / loop.N)


def test_lock_point_repeats_a_run_whose_reference_lay_too_far(monkeypatch):
    # An fb edge that comes 0.1 ns later in every run keeps the placement off.
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[4:7] = [1.04e9, 1.012e9, 0.99e9]
    runs = ring(monkeypatch, scan)
    steady = loop.pump_off_edge

    def moving(vdd, path, ref_delay):
        t_fb, lag = steady(vdd, path, ref_delay)
        return t_fb + 0.1e-9 * len(runs), lag
    monkeypatch.setattr(loop, "pump_off_edge", moving)
    with pytest.raises(loop.BenchError, match="placed"):
        loop.lock_point(1.8)


def test_lock_point_in_a_band_that_cannot_reach_the_target_fails(monkeypatch):
    # Every band counts above 32, so band 15 is kept, three times too fast.
    ring(monkeypatch, 3.0e9 / 1.001 ** np.arange(16))
    with pytest.raises(loop.BenchError):
        loop.lock_point(1.8)


def test_lock_point_with_a_garbled_scan_fails(monkeypatch):
    scan = 1.25e9 / 1.045 ** np.arange(16)
    scan[8] = np.nan
    ring(monkeypatch, scan)
    with pytest.raises(kit.SimulationError):
        loop.lock_point(1.8)


# ------------------------------------------------------------------ settling top
TOP = (kit.ROOT / "circuits" / "whexa.spice").read_text()


def test_settling_top_replaces_ring_and_dividers_by_the_stand_in():
    text = loop.settling_top(TOP, 1.001e9, 0.85, 2.1e9)
    first_words = [line.split()[0] for line in text.splitlines() if line.split()]
    for name in loop.REPLACED:
        assert name not in first_words
    for name in ("xbias", "xpfd", "xcp", "xlpf", "xwin", "cw_ref_clk", "cw_fb_clk"):
        assert name in first_words
    assert text.splitlines()[4].startswith("+ p2")
    instance = [line for line in text.splitlines() if line.startswith("xosc")]
    assert len(instance) == 1
    assert "f0=1.001000000e+09" in instance[0] and "v0=0.850000" in instance[0]
    assert "kvco=2.100000e+09" in instance[0] and f"n={loop.N}" in instance[0]
    assert text.splitlines().index(instance[0]) == len(text.splitlines()) - 2


def test_settling_top_drops_the_continuation_lines_of_a_replaced_instance():
    top = TOP.replace("xcnt   vdd vss pre_out p2 p1 p0 s2 s1 s0 div_rst mc fb_clk  counters",
                      "xcnt   vdd vss pre_out p2 p1 p0\n+ s2 s1 s0 div_rst mc fb_clk  counters")
    assert "\n+ s2 s1 s0" in top
    text = loop.settling_top(top, 1e9, 0.85, 2e9)
    assert "+ s2 s1 s0" not in text
    assert text.splitlines()[4].startswith("+ p2")


def test_settling_top_without_a_replaced_instance_fails():
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("xpre"))
    with pytest.raises(loop.BenchError, match="xpre"):
        loop.settling_top(text, 1e9, 0.85, 2e9)


@pytest.mark.parametrize("f0, v0, kvco", [(0.0, 0.85, 2e9), (1e9, float("nan"), 2e9),
                                          (1e9, 0.85, -2e9), (1e9, 0.85, "2e9")])
def test_settling_top_with_a_bad_fit_fails(f0, v0, kvco):
    with pytest.raises(loop.BenchError):
        loop.settling_top(TOP, f0, v0, kvco)


# ------------------------------------------------------------------ stand-in
def test_stand_in_divides_by_n_and_speeds_up_as_vctrl_falls(tmp_path):
    # 1 GHz at v0 = 0.9 V and 2 GHz/V: 20 ns at 0.9 V, then 1.2 GHz (16.67 ns) at 0.8 V
    deck = f"""stand-in check
.include {loop.STAND_IN}
vdd  vdd   0  dc 1.8
vc   vctrl 0  pwl(0 0.9 200n 0.9 201n 0.8)
x1   vdd 0 vctrl ib1 ib2 fb out  osc_divider f0=1e9 v0=0.9 kvco=2e9 n=20
.options method=trap
.control
set num_threads=1
tran 10p 400n 0 20p
wrdata fb.txt v(fb)
.endc
.end
"""
    (tmp_path / "stand_in.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "fb.txt")
    time, volts = data[:, 0], data[:, 1]
    rising = time[1:][(volts[:-1] < 0.9) & (volts[1:] >= 0.9)]
    early = np.diff(rising[(rising > 10e-9) & (rising < 200e-9)])
    late = np.diff(rising[rising > 230e-9])
    assert early == pytest.approx(20e-9, rel=2e-3)
    assert late == pytest.approx(20 / 1.2e9, rel=2e-3)


# ------------------------------------------------------------------ count and correction
def test_division_counts_counts_clock_edges_between_fb_edges():
    clock = np.arange(100) * 1e-9 + 0.3e-9
    fb = np.array([5.5, 25.5, 45.5, 64.5]) * 1e-9
    assert list(loop.division_counts(clock, fb)) == [20, 20, 19]


@pytest.mark.parametrize("clock, fb", [([1e-9, 2e-9], [1e-9]),
                                       ([2e-9, 1e-9], [0.0, 3e-9]),
                                       ([1e-9, float("nan")], [0.0, 3e-9]),
                                       ([1e-9, 2e-9], [3e-9, 0.0])])
def test_division_counts_with_garbled_edges_fails(clock, fb):
    with pytest.raises(loop.BenchError):
        loop.division_counts(clock, fb)


def test_wrong_corrections_counts_errors_that_grow_away_from_zero():
    ps = 1e-12
    assert loop.wrong_corrections(np.array([500, 450, 380, 300]) * ps) == 0
    assert loop.wrong_corrections(np.array([500, 520, 380, 300]) * ps) == 1
    assert loop.wrong_corrections(np.array([-500, -520, -380, -300]) * ps) == 1
    assert loop.wrong_corrections(np.array([-500, -450, -380, -300]) * ps) == 0


def test_wrong_corrections_passes_over_an_overshoot_and_small_errors():
    ps = 1e-12
    assert loop.wrong_corrections(np.array([100, -60, -30, 10, 20]) * ps) == 0
    assert loop.wrong_corrections(np.array([100, 30, 60]) * ps) == 1


@pytest.mark.parametrize("errors", [[1e-10], [1e-10, float("nan")], [[1e-10, 2e-10]]])
def test_wrong_corrections_with_garbled_errors_fails(errors):
    with pytest.raises(loop.BenchError):
        loop.wrong_corrections(errors)


# ------------------------------------------------------------------ pump-off record
def pump_off_record(path, fb_edges, ref_rise=0.35e-9, vdd=1.8):
    """wrdata record of ref_clk (rising at ref_rise) and fb_clk rising at fb_edges."""
    time = np.arange(0, 170e-9, 10e-12)
    ref = np.where((time % loop.PERIOD) >= ref_rise, vdd, 0.0) * (time < loop.PERIOD / 2 + ref_rise)
    fb = np.zeros_like(time)
    for edge in fb_edges:
        fb[(time >= edge) & (time < edge + 5e-9)] = vdd
    rows = [f"{t:.6e} {r:.4f} {t:.6e} {f:.4f}" for t, r, f in zip(time, ref, fb)]
    path.write_text("\n".join(rows) + "\n")


def test_pump_off_edge_is_the_first_fb_edge_after_the_pump_off_cycles(tmp_path):
    record = tmp_path / "tune1.txt"
    pump_off_record(record, [12.3e-9 + k * 20.01e-9 for k in range(8)])
    t_fb, lag = loop.pump_off_edge(1.8, record, 0.0)
    assert t_fb == pytest.approx(12.3e-9 + 5 * 20.01e-9, abs=11e-12)
    assert lag == pytest.approx(0.35e-9, abs=11e-12)
    _, lag = loop.pump_off_edge(1.8, record, 0.1e-9)
    assert lag == pytest.approx(0.25e-9, abs=11e-12)


def test_pump_off_record_without_an_edge_after_the_pump_off_cycles_fails(tmp_path):
    record = tmp_path / "tune1.txt"
    pump_off_record(record, [12.3e-9 + k * 20.01e-9 for k in range(4)])
    with pytest.raises(loop.BenchError):
        loop.pump_off_edge(1.8, record, 0.0)


def test_missing_pump_off_record_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.pump_off_edge(1.8, tmp_path / "tune9.txt", 0.0)


# ------------------------------------------------------------------ reference placement
def test_predicted_delay_stretches_the_fb_edge_about_the_counters_start(tmp_path):
    # This run is 0.1 % fast, so the next one's edge comes 0.1 % later after release.
    record = tmp_path / "tune0.txt"
    edges = [12.3e-9 + k * 20.01e-9 for k in range(8)]
    pump_off_record(record, edges)
    t_next = loop.RESET_RELEASE + (edges[5] - loop.RESET_RELEASE) * 1.001
    expected = (t_next - loop.STEP - 0.35e-9) % loop.PERIOD
    assert loop.predicted_delay(1.8, record, 0.0, 1e-3) == pytest.approx(expected, abs=11e-12)
    slower = loop.predicted_delay(1.8, record, 0.0, -1e-3)
    assert loop.wrapped(slower - expected) == pytest.approx(-2e-3 * (edges[5] - 5e-9), abs=11e-12)


@pytest.mark.parametrize("delay, folded", [(0.0, 0.0), (19.9e-9, -0.1e-9), (10.1e-9, -9.9e-9),
                                           (-0.3e-9, -0.3e-9), (45e-9, 5e-9)])
def test_wrapped_folds_a_delay_into_a_period_around_zero(delay, folded):
    assert loop.wrapped(delay) == pytest.approx(folded, abs=1e-15)


def test_stand_in_delay_leads_the_stand_ins_edge_after_the_pump_off_cycles():
    # At the rate, the stand-in's edges fall on whole periods, so the one
    # after 110 ns is at 120 ns, and 1e-3 fast moves it 120 ps earlier.
    assert loop.stand_in_delay({"preset_error": 0.0}) == pytest.approx(19.45e-9, abs=1e-15)
    assert loop.stand_in_delay({"preset_error": 1e-3}) == pytest.approx(
        (120e-9 / 1.001 - 0.55e-9) % loop.PERIOD, abs=1e-15)


@pytest.mark.parametrize("t_fb, runs", [(118.0e-9 + 0.55e-9 + 0.04e-9, 1),
                                        (118.0e-9 + 0.55e-9 - 0.04e-9, 1),
                                        (118.0e-9 + 0.55e-9 + 0.06e-9, 2),
                                        (118.0e-9 + 0.55e-9 - 0.06e-9, 2)])
def test_place_reference_repeats_only_a_run_that_lay_too_far(monkeypatch, t_fb, runs):
    made = []

    def first_fb_edge(vdd, band, vctrl, ref_delay, behavioural, include, tag):
        made.append(ref_delay)
        return t_fb, 50e-12
    monkeypatch.setattr(loop, "first_fb_edge", first_fb_edge)
    source, t_ref = loop.place_reference(1.8, 5, 0.83, (), ref_delay=18e-9)
    assert len(made) == runs and made[0] == 18e-9
    assert source == pytest.approx(t_fb - 0.55e-9, abs=1e-15)
    assert t_ref == pytest.approx(t_fb - 0.5e-9, abs=1e-15)


def test_band_frequencies_run_each_band_that_is_asked_for_once(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(kit, "header", lambda bench: tmp_path / "header.spice")
    monkeypatch.setattr(loop, "ring_deck", lambda vdd, vctrl, control, behavioural: control)
    decks = []
    monkeypatch.setattr(kit, "run", lambda deck, bench, name: decks.append(name))
    monkeypatch.setattr(kit, "ring_run_frequency", lambda run, folder, vdd: 1.3e9 - 0.05e9 * run.band)
    frequency = loop.band_frequencies(1.8, HOLD, ())
    assert frequency(6) == pytest.approx(1.0e9)
    assert frequency(2) > frequency(6)
    assert decks == ["bands_06", "bands_02"]
    assert sorted(frequency.found) == [2, 6]


def test_split_runs_sets_the_event_when_the_settling_run_fails(monkeypatch):
    import threading

    def failing(vdd, point):
        raise loop.BenchError("settling run: no fb edge")
    monkeypatch.setattr(loop, "settling_run", failing)
    monkeypatch.setattr(loop, "transistor_run", lambda vdd, point, behavioural: {"cpu_s": 0.0})
    settled = threading.Event()
    with pytest.raises(loop.BenchError, match="settling"):
        loop.split_runs(1.8, {}, (), settled)
    assert settled.is_set()
