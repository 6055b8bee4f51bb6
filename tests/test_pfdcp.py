# ==============================================================================
# test_pfdcp.py   Tests of the detector and pump measurements
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import pfdcp as bench  # noqa: E402


# ------------------------------------------------------------------ integrate
def test_integrate_pulse_charge():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time >= 5e-9) & (time < 5.1e-9), 25e-6, 0.0)
    assert bench.integrate(time, current, 0, 20e-9) == pytest.approx(2.5e-15, rel=0.02)


def test_integrate_keeps_sign():
    time = np.linspace(0, 1e-9, 101)
    assert bench.integrate(time, -np.ones_like(time), 0, 1e-9) == pytest.approx(-1e-9)


def test_integrate_window_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 1.0, 2.0])
    assert bench.integrate(time, current, 0.5, 1.5) == pytest.approx(1.0)


@pytest.mark.parametrize("time, current, start, stop", [
    ([0.0, 1.0], [1.0], 0, 1),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0, 2),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0, 1),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0, 3),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.0),
])
def test_integrate_refuses_bad_input(time, current, start, stop):
    with pytest.raises(bench.MeasurementError):
        bench.integrate(time, current, start, stop)


# ------------------------------------------------------------------ gains
def test_gains_unity_and_offset_removed():
    errors = np.array([-100e-12, -10e-12, 10e-12, 100e-12])
    offset = 0.1e-15
    charges = 25e-6 * errors + offset
    assert bench.gains(errors, charges, 25e-6, offset) == pytest.approx([1, 1, 1, 1])


def test_gains_catch_half_current():
    errors = np.array([-20e-12, 20e-12])
    charges = 12.5e-6 * errors
    assert bench.gains(errors, charges, 25e-6, 0.0) == pytest.approx([0.5, 0.5])


def test_gains_refuse_zero_error_and_bad_current():
    with pytest.raises(bench.MeasurementError):
        bench.gains([0, 10e-12], [0, 1e-16], 25e-6, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10e-12], [1e-16], 0, 0)
    with pytest.raises(bench.MeasurementError):
        bench.gains([10e-12, 20e-12], [1e-16], 25e-6, 0)


def test_gain_error_finds_worst_in_either_order():
    assert bench.gain_error_pct([1.0, 1.0, 1.5, 0.5]) == pytest.approx(50.0)
    assert bench.gain_error_pct([0.8, 1.2]) == pytest.approx(20.0)
    assert bench.gain_error_pct([1.2, 0.8]) == pytest.approx(20.0)


def test_gain_error_dead_zone_shows():
    dead = 8e-12
    errors = np.array([-1000, -100, -10, 10, 100, 1000]) * 1e-12
    charges = 25e-6 * np.sign(errors) * np.maximum(np.abs(errors) - dead, 0)
    assert bench.gain_error_pct(bench.gains(errors, charges, 25e-6, 0)) > 25


def test_gain_error_refuses_bad_input():
    for values in ([], [1.0, np.nan], [-1.0, -1.0]):
        with pytest.raises(bench.MeasurementError):
            bench.gain_error_pct(values)


# ------------------------------------------------------------------ static error
def test_zero_crossing_positive_offset():
    errors = [-20, -10, 0, 10, 20]
    charges = [25e-6 * (e - 7) * 1e-12 for e in errors]
    assert bench.zero_crossing(errors, charges) == pytest.approx(7.0)


def test_zero_crossing_negative_offset_and_unsorted():
    errors = [20, -20, 0, 10, -10]
    charges = [25e-6 * (e + 4) * 1e-12 for e in errors]
    assert bench.zero_crossing(errors, charges) == pytest.approx(-4.0)


def test_zero_crossing_refuses_no_sign_change_or_wrong_slope():
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([-10, 0, 10], [1e-16, 2e-16, 3e-16])
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([-10, 10], [1e-16, -1e-16])
    with pytest.raises(bench.MeasurementError):
        bench.zero_crossing([0], [0])


# ------------------------------------------------------------------ sign
def test_wrong_sign_counts_each_miss():
    assert bench.wrong_sign([-1, -1, 1, 1], [-2e-6, -1e-6, 3e-6, 1e-6]) == 0
    assert bench.wrong_sign([-1, -1, 1, 1], [2e-6, -1e-6, 3e-6, -1e-6]) == 2


def test_wrong_sign_counts_zero_current_as_wrong():
    assert bench.wrong_sign([1, -1], [0.0, -1e-6]) == 1


def test_wrong_sign_refuses_bad_input():
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([], [])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([1, -1], [1e-6])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([1], [np.nan])
    with pytest.raises(bench.MeasurementError):
        bench.wrong_sign([0], [1e-6])


def test_sign_plan_expects_current_out_of_vctrl_when_ref_leads():
    edges, cases, stop = bench.sign_plan(20e-9)
    phase = {label: (error, expected) for label, error, expected, *_ in cases}
    assert phase["+19 ns"] == (pytest.approx(19e-9), -1)
    assert phase["-0.5 ns"] == (pytest.approx(-0.5e-9), 1)
    assert phase["fb fast"][1] == 1 and phase["fb slow"][1] == -1
    assert len(cases) == 2 * len(bench.SIGN_ERRORS_NS) + 2


def test_sign_plan_windows_hold_one_pulse_each():
    edges, cases, stop = bench.sign_plan(20e-9)
    times = sorted(time for time, _ in edges)
    assert np.all(np.diff(times) > 2 * bench.REF_EDGE)
    for label, error, expected, start, end, cycles in cases:
        if error is None:
            continue
        inside = [time for time in times if start < time < end]
        assert len(inside) == 1, label
        assert inside[0] - start == pytest.approx(0.25e-9 + max(0.0, -error))
        assert end - start > abs(error) + 0.75e-9


# ------------------------------------------------------------------ window
def test_window_of_flat_currents_with_falling_ends():
    v = np.round(np.arange(0, 1.801, 0.01), 3)
    up = 25e-6 * np.where(v < 1.3, 1.0, 1.0 - (v - 1.3) * 0.5)
    dn = 25e-6 * np.where(v > 0.4, 1.0, 1.0 - (0.4 - v) * 0.5)
    low, high, middle = bench.control_window(v, up, dn, start=0.85)
    assert low == pytest.approx(0.3, abs=0.011)
    assert high == pytest.approx(1.4, abs=0.011)
    assert middle == pytest.approx(0.85, abs=0.011)


def test_window_uses_magnitude_of_sink_current():
    v = np.round(np.arange(0, 1.801, 0.01), 3)
    up = np.full_like(v, 25e-6)
    dn = -np.where(v < 1.0, 25e-6, 10e-6)
    low, high, _ = bench.control_window(v, up, dn, start=0.5)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(0.99, abs=0.011)


def test_window_refuses_bad_sweep():
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 1], [1, 1], [1, 1])
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 2, 1], [1, 1, 1], [1, 1, 1])
    with pytest.raises(bench.MeasurementError):
        bench.control_window([0, 1, 2], [1, np.nan, 1], [1, 1, 1])


# ------------------------------------------------------------------ edges and overlap
def test_both_on_measures_overlap_of_two_pulses():
    time = np.linspace(0, 2e-9, 2001)
    first = (time > 0.5e-9) & (time < 1.0e-9)
    second = (time > 0.9e-9) & (time < 1.5e-9)
    assert bench.both_on(time, first, second, 0, 2e-9) == pytest.approx(100e-12, abs=3e-12)
    assert bench.both_on(time, second, first, 0, 2e-9) == pytest.approx(100e-12, abs=3e-12)


def test_both_on_refuses_window_outside():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(bench.MeasurementError):
        bench.both_on(time, time > 0, time > 0, 0, 2e-9)


def test_threshold_of_an_inverter():
    vin = np.linspace(0, 1.8, 181)
    vout = np.clip(0.9 - 10 * (vin - 0.75), 0, 1.8)
    assert bench.threshold(vin, vout) == pytest.approx(8.4 / 11, abs=1e-6)


def test_threshold_refuses_no_or_many_crossings():
    vin = np.linspace(0, 1.8, 19)
    with pytest.raises(bench.MeasurementError):
        bench.threshold(vin, vin + 0.5)
    with pytest.raises(bench.MeasurementError):
        bench.threshold(vin, 0.9 + np.sin(vin * 20))


def test_nearest_edge_within_limit():
    assert bench.nearest([1e-9, 2e-9], 1.96e-9, 50e-12) == pytest.approx(2e-9)
    with pytest.raises(bench.MeasurementError):
        bench.nearest([1e-9, 2e-9], 1.5e-9, 50e-12)
    with pytest.raises(bench.MeasurementError):
        bench.nearest([], 1e-9, 50e-12)


def test_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.clip((time - 0.2e-9) / 100e-12, 0, 1) * 1.8
    assert bench.slew(time, wave, 1.8, 0.25e-9) == pytest.approx(60e-12, abs=2e-12)


def test_reference_pwl_places_mid_swing_at_the_edge_time():
    text = bench.reference_pwl(1.8, [(10e-9, 100e-12)], 40e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    crossing = np.interp(0.9, values[1:3, 1], values[1:3, 0])
    assert crossing == pytest.approx(10e-9)
    assert values[3, 0] == pytest.approx(10e-9 + bench.PERIOD / 2 - 50e-12)


def test_reference_pwl_refuses_crowded_edges():
    with pytest.raises(bench.MeasurementError):
        bench.reference_pwl(1.8, [(10e-9, 100e-12), (10.1e-9, 100e-12)], 40e-9)


# ------------------------------------------------------------------ files
def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    x, (first, second) = bench.read_columns(path, 2)
    assert list(x) == [0, 1] and list(first) == [1, 3] and list(second) == [2, 4]


def test_read_columns_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(tmp_path / "absent.txt", 1)
    path = tmp_path / "bad.txt"
    path.write_text("0 1 x\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(path, 1)
    path.write_text("0 1\n1 2\n")
    with pytest.raises(bench.MeasurementError):
        bench.read_columns(path, 2)


# ------------------------------------------------------------------ buffer cell
def test_buffer_cell_is_the_schematic_buffer_renamed():
    cell = bench.buffer_cell()
    assert cell.startswith(".subckt threshold_inv vdd vss a y")
    assert cell.rstrip().endswith(".ends threshold_inv")
    assert "pfd_inv" not in cell
    assert len([line for line in cell.splitlines() if line.startswith("x")]) == 2


def test_buffer_cell_missing_fails(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pfd.spice").write_text(".subckt pfd vdd vss\n.ends pfd\n")
    monkeypatch.setattr(bench.kit, "ROOT", tmp_path)
    with pytest.raises(bench.MeasurementError):
        bench.buffer_cell()


# ------------------------------------------------------------------ options
def test_options_default_to_the_full_bench():
    assert bench.arguments([]).gain is False


def test_options_gain_mode():
    assert bench.arguments(["--gain"]).gain is True


@pytest.mark.parametrize("argv", [["--gains"], ["gain"], ["--gain=1"]])
def test_options_refuse_unknown_or_garbled(argv):
    with pytest.raises(SystemExit):
        bench.arguments(argv)


# ------------------------------------------------------------------ run plans
LEVELS = [("low", 0.4), ("mid", 0.9), ("high", 1.4)]


def test_full_plans_lead_the_mid_level_with_the_slew_cases():
    plans = bench.level_plans(LEVELS)
    assert [(tag, vctrl) for tag, vctrl, _ in plans] == \
        [("gain_low", 0.4), ("gain_mid", 0.9), ("gain_high", 1.4)]
    gain_cases = [(error * 1e-12, bench.REF_EDGE) for error in bench.GAIN_ERRORS_PS]
    size = len(bench.SLEW_ERRORS_PS)
    low, mid, high = (cases for _, _, cases in plans)
    assert low == gain_cases and high == gain_cases
    assert mid[2 * size:] == gain_cases
    assert [edge for _, edge in mid[:size]] == [bench.SLOW_EDGE] * size
    assert [edge for _, edge in mid[size:2 * size]] == [bench.FAST_EDGE] * size


def test_gain_plans_drop_only_the_slew_cases():
    full = bench.level_plans(LEVELS)
    gain = bench.level_plans(LEVELS, gain_only=True)
    gain_cases = [(error * 1e-12, bench.REF_EDGE) for error in bench.GAIN_ERRORS_PS]
    assert [cases for _, _, cases in gain] == [gain_cases] * 3
    assert gain[0] == full[0] and gain[2] == full[2]


def test_charge_plan_places_each_ref_edge_from_its_own_fb_edge():
    cases = [(50e-12, bench.REF_EDGE), (-300e-12, bench.SLOW_EDGE)]
    fb, edges, stop = bench.charge_plan(20e-9, cases)
    lead = bench.LEAD_CYCLES
    assert len(fb) == len(edges) == lead + 2
    assert np.diff(fb) == pytest.approx([bench.PERIOD] * (lead + 1))
    assert edges[lead] == (pytest.approx(fb[lead] - 50e-12), bench.REF_EDGE)
    assert edges[lead + 1] == (pytest.approx(fb[lead + 1] + 300e-12), bench.SLOW_EDGE)
    assert edges[0] == (pytest.approx(20e-9), bench.REF_EDGE)
    assert stop == pytest.approx(fb[-1] + bench.PERIOD / 2 + 1e-9)


# ------------------------------------------------------------------ charge figures
def pulses(time, rises, vdd=1.8, edge=50e-12):
    """Logic waveform that rises through vdd/2 at each of rises and stays high 5 ns."""
    points = [(time[0], 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + 5e-9, vdd), (rise + 5e-9 + edge, 0.0)]
    points.append((time[-1], 0.0))
    t, v = zip(*points)
    return np.interp(time, t, v)


def charge_waves(time, edges, fb, icp, overlap_charge):
    """ref, fb and a pump current of icp between the edges plus a fixed 100 ps
    overlap pulse a cycle; current out of vctrl counts as up charge."""
    current = np.zeros_like(time)
    for (t_ref, _), t_fb in zip(edges, fb):
        gap = (time >= min(t_ref, t_fb)) & (time < max(t_ref, t_fb))
        current[gap] -= icp * np.sign(t_fb - t_ref)
        current[(time >= t_fb + 2e-9) & (time < t_fb + 2.1e-9)] -= overlap_charge / 100e-12
    return [pulses(time, [t for t, _ in edges]), pulses(time, fb), current]


def test_charge_figures_known_charges_and_lead():
    errors = np.array([300e-12, -100e-12, 1e-9])
    cases = [(error, bench.REF_EDGE) for error in errors]
    fb, edges, stop = bench.charge_plan(20e-9, cases)
    time = np.arange(0, stop, 1e-12)
    waves = charge_waves(time, edges, fb, 25e-6, 0.3e-15)
    found, charges, pairs, lead = bench.charge_figures(time, waves, 1.8, edges, fb)
    assert found == pytest.approx(errors, abs=1e-12)
    assert charges == pytest.approx(25e-6 * errors + 0.3e-15, abs=0.05e-15)
    assert lead == pytest.approx(0.3e-15, abs=0.05e-15)
    assert [t_fb for _, t_fb in pairs] == pytest.approx(fb[bench.LEAD_CYCLES:], abs=1e-12)


def test_charge_figures_refuse_a_missing_ref_edge():
    fb, edges, stop = bench.charge_plan(20e-9, [(100e-12, bench.REF_EDGE)])
    time = np.arange(0, stop, 1e-12)
    waves = charge_waves(time, edges, fb, 25e-6, 0.0)
    waves[0] = pulses(time, [edges[0][0]])
    with pytest.raises(bench.MeasurementError):
        bench.charge_figures(time, waves, 1.8, edges, fb)


# ------------------------------------------------------------------ charge runs
def test_charge_runs_write_every_deck_first_and_keep_each_tag(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    currents = {"gain_low": 20e-6, "gain_mid": 25e-6, "gain_high": 30e-6}
    written = []

    def deck(vdd, vctrl, edges, stop, tag, probes="", options=bench.PRECISE):
        written.append(tag)
        return f"deck {tag} {vctrl}", ["ref", "fb", "pump"]

    def run_all(decks, name):
        assert written == list(currents) and list(decks) == list(currents)
        for tag in decks:
            fb, edges, stop = bench.charge_plan(20e-9, plans[tag])
            time = np.arange(0, stop, 1e-12)
            waves = charge_waves(time, edges, fb, currents[tag], 0.0)
            np.savetxt(tmp_path / f"{tag}.txt", np.column_stack(
                [column for wave in waves for column in (time, wave)]))

    cases = [(-200e-12, bench.REF_EDGE), (200e-12, bench.REF_EDGE)]
    plans = {tag: cases for tag in currents}
    monkeypatch.setattr(bench, "transient_deck", deck)
    monkeypatch.setattr(bench.kit, "inner", lambda cell, path: path)
    monkeypatch.setattr(bench.kit, "run_all", run_all)
    results = bench.charge_runs(1.8, 20e-9, [(tag, 0.9, cases) for tag in currents])
    assert list(results) == list(currents)
    for tag, icp in currents.items():
        charges = results[tag][1]
        assert charges == pytest.approx([-icp * 200e-12, icp * 200e-12], rel=0.01)


def test_charge_runs_fail_on_a_missing_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "transient_deck", lambda *args, **kwargs: ("deck", ["a", "b", "c"]))
    monkeypatch.setattr(bench.kit, "inner", lambda cell, path: path)
    monkeypatch.setattr(bench.kit, "run_all", lambda decks, name: None)
    with pytest.raises(bench.MeasurementError):
        bench.charge_runs(1.8, 20e-9, [("gain_low", 0.4, [(100e-12, bench.REF_EDGE)])])


# ------------------------------------------------------------------ level figures
def level_run(icp, offset_ps):
    errors = np.array(bench.GAIN_ERRORS_PS, dtype=float) * 1e-12
    charges = icp * (errors - offset_ps * 1e-12)
    return errors, charges, [], float(charges[bench.GAIN_ERRORS_PS.index(0)]), None, None


def test_level_figures_full_and_gain_only(capsys):
    failures = []
    gain_error, static = bench.level_figures("mid", 0.9, 25e-6, level_run(25e-6, 7), failures)
    printed = capsys.readouterr().out
    assert gain_error == pytest.approx(0, abs=1e-6)
    assert static == pytest.approx(7e-12)
    assert "static_error_ps_mid = 7.00" in printed and not failures

    gain_error, static = bench.level_figures("mid", 0.9, 25e-6, level_run(25e-6, 7), failures,
                                             static_error=False)
    printed = capsys.readouterr().out
    assert gain_error == pytest.approx(0, abs=1e-6) and static is None
    assert "gain_mid = 1.0000" in printed and "static_error" not in printed and not failures


def test_level_figures_gain_only_still_lists_a_failed_gain(capsys):
    failures = []
    run = level_run(25e-6, 0)
    run = (run[0], -run[1]) + run[2:]
    gain_error, _ = bench.level_figures("low", 0.4, 25e-6, run, failures, static_error=False)
    assert gain_error is None and len(failures) == 1


# ------------------------------------------------------------------ run kind
CORNER_HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.temp 27\n"
SAMPLE_HEADER = "* tt sample 7\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 27\n"


def test_sample_run_tells_a_sample_from_a_corner(tmp_path):
    corner, sample = tmp_path / "corner.spice", tmp_path / "sample.spice"
    corner.write_text(CORNER_HEADER)
    sample.write_text(SAMPLE_HEADER)
    assert bench.sample_run(corner) is False
    assert bench.sample_run(sample) is True


def test_sample_run_of_a_development_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.sample_run(bench.kit.header(bench.BENCH)) is False


@pytest.mark.parametrize("text", [
    None,
    "",
    "* tt sample 7\n.param MC_MM_SWITCH=0\n",
    "* tt\n.param MC_MM_SWITCH=1\n",
    "* tt\n.param MC_PR_SWITCH=0\n",
    "* tt\n.param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
    "* tt\n.param MC_MM_SWITCH=yes\n",
    "* tt sample\n.param MC_MM_SWITCH=1\n",
    ".param MC_MM_SWITCH=0\n* tt\n",
])
def test_sample_run_refuses_a_missing_or_garbled_header(tmp_path, text):
    path = tmp_path / "header.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(bench.MeasurementError):
        bench.sample_run(path)


def test_sample_cases_are_the_head_of_the_gain_cases():
    cases = bench.SAMPLE_ERRORS_PS
    assert cases == bench.GAIN_ERRORS_PS[:len(cases)] and len(cases) < len(bench.GAIN_ERRORS_PS)
    assert cases[0] == 0 and min(cases) <= -150 and max(cases) >= 150


def test_sample_plans_shorten_only_the_gain_cases():
    full = bench.level_plans(LEVELS)
    short = bench.level_plans(LEVELS, cases_ps=bench.SAMPLE_ERRORS_PS)
    size = len(bench.SAMPLE_ERRORS_PS)
    slew = 2 * len(bench.SLEW_ERRORS_PS)
    for (tag, vctrl, cases), (full_tag, full_vctrl, full_cases) in zip(short, full):
        extra = slew if tag == "gain_mid" else 0
        assert (tag, vctrl) == (full_tag, full_vctrl)
        assert cases == full_cases[:extra + size]


# ------------------------------------------------------------------ whole bench
def run_bench(monkeypatch, tmp_path, capsys, header, offset_ps=-10.0):
    """main() on ideal waveforms with a static error of offset_ps; returns
    the printed figures, the plans run and the names of the runs made."""
    path = tmp_path / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    icp = 25e-6
    made, planned = [], {}

    def currents(vdd):
        made.append("pump")
        v = np.round(np.arange(0, 1.801, 0.01), 3)
        return v, np.full_like(v, icp), np.full_like(v, icp)

    def charge_runs(vdd, first_fb, plans):
        made.append("charge")
        results = {}
        for tag, vctrl, cases in plans:
            planned[tag] = cases
            fb, edges, stop = bench.charge_plan(first_fb, cases)
            time = np.arange(0, stop, 2e-12)
            waves = charge_waves(time, edges, fb, icp, -icp * offset_ps * 1e-12)
            waves += [np.zeros_like(time), np.full_like(time, vdd),
                      np.full_like(time, 0.2), np.full_like(time, 0.3)]
            results[tag] = bench.charge_figures(time, waves, vdd, edges, fb) + (time, waves)
        return results

    def threshold(vdd):
        made.append("threshold")
        return 0.9

    def curve(vdd, vctrl, first_fb):
        made.append("sign")
        return [("+1 ns", 1e-9, -1.0, -1e-6), ("-1 ns", -1e-9, 1.0, 1e-6)]

    monkeypatch.setattr(bench, "pump_currents", currents)
    monkeypatch.setattr(bench, "first_fb_edge", lambda vdd, vctrl: 20e-9)
    monkeypatch.setattr(bench, "charge_runs", charge_runs)
    monkeypatch.setattr(bench, "buffer_threshold", threshold)
    monkeypatch.setattr(bench, "mean_current_curve", curve)
    status = bench.main([])
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line
                   and not line.startswith("#"))
    return status, figures, planned, made, printed


def test_sample_run_measures_the_static_error_alone(monkeypatch, tmp_path, capsys):
    status, figures, planned, made, printed = run_bench(monkeypatch, tmp_path, capsys,
                                                        SAMPLE_HEADER)
    assert status == 0 and made == ["pump", "charge"]
    assert float(figures["static_error_ps"]) == pytest.approx(10.0, abs=0.1)
    assert float(figures["static_error_ps_low"]) == pytest.approx(-10.0, abs=0.1)
    for name in ("gain_error_pct", "one_shot_margin_mv", "overlap_ps", "wrong_sign_cases",
                 "buffer_threshold_v", "gain_mid"):
        assert name not in figures
    assert "# mismatch sample" in printed
    assert [error for error, _ in planned["gain_low"]] == \
        pytest.approx([error * 1e-12 for error in bench.SAMPLE_ERRORS_PS])


def test_corner_run_measures_every_figure(monkeypatch, tmp_path, capsys):
    status, figures, planned, made, printed = run_bench(monkeypatch, tmp_path, capsys,
                                                        CORNER_HEADER, offset_ps=12.0)
    assert status == 0 and made == ["pump", "threshold", "charge", "sign"]
    assert float(figures["static_error_ps"]) == pytest.approx(12.0, abs=0.1)
    assert float(figures["static_error_ps_ref_fast"]) == pytest.approx(12.0, abs=0.1)
    assert float(figures["one_shot_margin_mv"]) == pytest.approx(600.0)
    assert figures["wrong_sign_cases"] == "0" and "gain_error_pct" in figures
    assert "# mismatch sample" not in printed
    assert [error for error, _ in planned["gain_high"]] == \
        pytest.approx([error * 1e-12 for error in bench.GAIN_ERRORS_PS])


def test_bench_fails_on_a_garbled_header(monkeypatch, tmp_path, capsys):
    with pytest.raises(bench.MeasurementError):
        run_bench(monkeypatch, tmp_path, capsys, "* tt sample 7\n")
