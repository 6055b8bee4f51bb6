# ==============================================================================
# test_phase.py   Tests of the loop phase-error measurement
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import phase  # noqa: E402

# ------------------------------------------------------------------ test clocks
PERIOD = 20e-9
VDD    = 1.8
LEVEL  = 0.9
EDGE   = 80e-12
STEP   = 10e-12
FIRST  = 5e-9
CYCLES = 70


def clock(t, edges, duty=0.5):
    """Trapezoid clock whose rising edges cross VDD/2 at the given times."""
    times = []
    values = []
    for edge in edges:
        fall = edge + duty * PERIOD
        times += [edge - EDGE / 2, edge + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times, values, left=0.0, right=0.0)


def axis(end, edges, step=STEP):
    """Coarse time axis, fine near every edge, as a variable-step run gives."""
    fine = np.arange(-6, 7) * step
    near = (np.asarray(edges)[:, None] + fine).ravel()
    # Round to 0.1 ps so that no two points print alike in the wrdata file.
    t = np.unique(np.round(np.concatenate((np.arange(0.0, end, 0.5e-9), near)), 13))
    return t[(t >= 0) & (t < end)]


def run(fb_offsets, cycles=CYCLES, fb_duty=0.5, stop=None, step=STEP):
    """Time axis and the ref and fb waveforms."""
    ref_edges = FIRST + PERIOD * np.arange(cycles)
    fb_edges = ref_edges + fb_offsets
    end = stop if stop is not None else ref_edges[-1] + PERIOD
    edges = np.concatenate((ref_edges, ref_edges + PERIOD / 2,
                            fb_edges, fb_edges + fb_duty * PERIOD))
    t = axis(end, edges, step)
    return t, clock(t, ref_edges), clock(t, fb_edges, fb_duty)


def decaying(start, cycles=CYCLES, ratio=0.9):
    return start * ratio ** np.arange(cycles)


def measure(t, ref, fb, direction="rise"):
    ref_edges = phase.crossings(t, ref, LEVEL, direction)
    fb_edges = phase.crossings(t, fb, LEVEL, direction)
    return phase.phase_errors(ref_edges, fb_edges, PERIOD)


def write_wrdata(path, t, columns, names=None):
    """File in the layout of ngspice's wrdata, a time column before each vector."""
    lines = []
    if names:
        lines.append("".join(f" {name:<15}" for pair in names for name in ("time", pair)))
    for row in range(len(t)):
        lines.append("".join(f" {t[row]:.8e}  {column[row]:.8e} " for column in columns))
    path.write_text("\n".join(lines) + "\n")


# ==============================================================================
# crossings
# ==============================================================================
def test_crossings_find_both_edges():
    edges = FIRST + PERIOD * np.arange(5)
    t = np.arange(0.0, 110e-9, STEP)
    v = clock(t, edges, duty=0.3)

    assert np.allclose(phase.crossings(t, v, LEVEL, "rise"), edges, rtol=0, atol=1e-15)
    assert np.allclose(phase.crossings(t, v, LEVEL, "fall"), edges + 0.3 * PERIOD,
                       rtol=0, atol=1e-15)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.6, 1.8])

    assert phase.crossings(t, v, LEVEL, "rise") == pytest.approx([1.25e-9], abs=1e-18)
    assert phase.crossings(t, v[::-1], LEVEL, "fall") == pytest.approx([0.75e-9], abs=1e-18)


def test_crossings_reject_bad_input():
    t = np.arange(10.0)
    with pytest.raises(ValueError):
        phase.crossings(t, np.zeros(9), LEVEL, "rise")
    with pytest.raises(ValueError):
        phase.crossings(t, np.zeros(10), LEVEL, "rising")


# ==============================================================================
# phase error
# ==============================================================================
def test_lagging_fb_gives_positive_error():
    offsets = decaying(500e-12)
    errors = measure(*run(offsets))

    assert np.allclose(errors, offsets, rtol=0, atol=0.01e-12)
    figures = phase.loop_figures(errors)
    assert figures["step_ps"] == pytest.approx(500.0, abs=0.01)
    assert figures["late_error_ps"] == pytest.approx(500.0 * 0.9 ** 40, abs=0.01)
    assert figures["held_cycles"] == CYCLES - 41
    assert figures["compared_cycles"] == CYCLES


def test_leading_fb_gives_negative_error():
    offsets = decaying(-500e-12)
    errors = measure(*run(offsets))

    assert np.allclose(errors, offsets, rtol=0, atol=0.01e-12)
    figures = phase.loop_figures(errors)
    assert figures["step_ps"] == pytest.approx(-500.0, abs=0.01)
    assert figures["late_error_ps"] == pytest.approx(500.0 * 0.9 ** 40, abs=0.01)


def test_rising_edges_are_used():
    # The fb duty cycle differs from ref, so falling edges give another answer.
    offsets = decaying(500e-12)
    t, ref, fb = run(offsets, fb_duty=0.3)

    assert np.allclose(measure(t, ref, fb), offsets, rtol=0, atol=0.01e-12)
    falling = measure(t, ref, fb, "fall")
    assert not np.allclose(falling, offsets, rtol=0, atol=100e-12)


def test_missing_fb_edge_raises():
    offsets = decaying(500e-12)
    ref_edges = FIRST + PERIOD * np.arange(CYCLES)
    fb_edges = np.delete(ref_edges + offsets, 30)
    t = axis(ref_edges[-1] + PERIOD, np.concatenate((ref_edges, ref_edges + PERIOD / 2,
                                                     fb_edges, fb_edges + PERIOD / 2)))

    with pytest.raises(ValueError):
        measure(t, clock(t, ref_edges), clock(t, fb_edges))


def test_extra_fb_edge_raises():
    ref_edges = FIRST + PERIOD * np.arange(10)
    fb_edges = np.sort(np.append(ref_edges + 100e-12, ref_edges[4] + 0.3 * PERIOD))

    with pytest.raises(ValueError):
        phase.phase_errors(ref_edges, fb_edges, PERIOD)


def test_comparison_stops_after_last_fb_edge():
    offsets = np.full(CYCLES, 500e-12)
    ref_edges = FIRST + PERIOD * np.arange(CYCLES)
    stop = ref_edges[-1] + 200e-12
    t, ref, fb = run(offsets, stop=stop)

    errors = measure(t, ref, fb)
    assert len(errors) == CYCLES - 1
    assert np.allclose(errors, 500e-12, rtol=0, atol=0.01e-12)


def test_too_few_pairs_raise():
    with pytest.raises(ValueError):
        phase.phase_errors([10e-9], [10.5e-9], PERIOD)
    with pytest.raises(ValueError):
        phase.phase_errors([10e-9, 30e-9], [], PERIOD)


# ==============================================================================
# loop figures
# ==============================================================================
@pytest.mark.parametrize("late", [
    [-30e-12, 10e-12],
    [10e-12, -30e-12],
    [30e-12, -10e-12],
    [-10e-12, 30e-12],
])
def test_late_error_is_worst_of_either_sign(late):
    errors = np.concatenate(([500e-12], np.full(39, 200e-12), [late[0]],
                             np.full(20, 1e-12), [late[1]]))
    figures = phase.loop_figures(errors)

    assert figures["late_error_ps"] == pytest.approx(30.0, abs=1e-9)
    assert figures["step_ps"] == pytest.approx(500.0, abs=1e-9)
    assert figures["held_cycles"] == 21
    assert figures["compared_cycles"] == 62


def test_loop_figures_need_settle_cycle():
    assert phase.loop_figures(np.full(41, 1e-12))["held_cycles"] == 0
    with pytest.raises(ValueError):
        phase.loop_figures(np.full(40, 1e-12))


# ==============================================================================
# wrdata files
# ==============================================================================
@pytest.mark.parametrize("header", [False, True])
def test_wrdata_round_trip(tmp_path, header):
    offsets = decaying(500e-12, cycles=45)
    t, ref, fb = run(offsets, cycles=45)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, [ref, fb], ["v(ref)", "v(fb)"] if header else None)

    time, waves = phase.read_wrdata(path, ["ref", "fb"])
    assert list(waves) == ["ref", "fb"]
    assert np.allclose(time, t, rtol=1e-8, atol=0)
    assert np.allclose(waves["ref"], ref, rtol=1e-8, atol=1e-12)
    assert np.allclose(waves["fb"], fb, rtol=1e-8, atol=1e-12)

    errors = measure(time, waves["ref"], waves["fb"])
    assert np.allclose(errors, offsets, rtol=0, atol=0.05e-12)


def test_wrdata_drops_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0.0  0.0  0.0  1.8 \n"
                    " 1e-9  0.5  1e-9  1.0 \n"
                    " 1e-9  0.7  1e-9  1.2 \n"
                    " 2e-9  1.8  2e-9  0.0 \n")

    t, waves = phase.read_wrdata(path, ["ref", "fb"])
    assert t.tolist() == [0.0, 1e-9, 2e-9]
    assert waves["ref"].tolist() == [0.0, 0.5, 1.8]
    assert waves["fb"].tolist() == [1.8, 1.0, 0.0]


GOOD = " 0.0  0.0  0.0  0.0 \n 1e-9  1.8  1e-9  0.0 \n 2e-9  0.0  2e-9  1.8 \n"


@pytest.mark.parametrize("text", [
    GOOD.replace("1.8  1e-9", "high  1e-9"),
    GOOD.replace("1.8  1e-9", "nan  1e-9"),
    GOOD.replace("1.8  1e-9", "inf  1e-9"),
    GOOD.replace(" 2e-9  0.0  2e-9", " 0.5e-9  0.0  0.5e-9"),
    GOOD.replace(" 2e-9  0.0  2e-9  1.8", " 2e-9  0.0  2e-9"),
    GOOD.replace(" 2e-9  0.0  2e-9", " 2e-9  0.0  3e-9"),
    " time  v(fb)  time  v(ref) \n" + GOOD,
    " time  v(ref)  time  v(fb) \n",
    "",
    "\n\n",
], ids=["text", "nan", "inf", "decreasing", "missing-column", "time-mismatch",
        "swapped-header", "header-only", "empty", "blank"])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)

    with pytest.raises(ValueError):
        phase.read_wrdata(path, ["ref", "fb"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        phase.read_wrdata(tmp_path / "absent.txt", ["ref", "fb"])


# ==============================================================================
# command line
# ==============================================================================
def test_command_line(tmp_path, capsys):
    offsets = decaying(500e-12, cycles=45)
    t, ref, fb = run(offsets, cycles=45)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, [ref, fb])

    assert phase.main([str(path), "--period", "20e-9", "--level", "0.9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["step_ps"]) == pytest.approx(500.0, abs=0.05)
    assert float(printed["late_error_ps"]) == pytest.approx(500.0 * 0.9 ** 40, abs=0.05)
    assert printed["held_cycles"] == "4"
    assert printed["compared_cycles"] == "45"

    assert phase.main([str(tmp_path / "absent.txt"), "--period", "20e-9",
                       "--level", "0.9"]) != 0
