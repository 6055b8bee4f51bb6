# ==============================================================================
# test_noise.py   Tests of the noise model and its measurements
# ==============================================================================
import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402
from model.loop import Loop, ParameterError, bandwidth_hz  # noqa: E402
import noise as bench  # noqa: E402

GRID = np.logspace(3, 9, 61)
KELVIN = 378.15


def loop(**changes):
    values = dict(f_ref=50e6, n=20, icp=17.7e-6, kvco=1.5e9, r=5.3e3, c1=785e-12, c2=7.0e-12)
    values.update(changes)
    return Loop(**values)


def sources(**changes):
    values = dict(frequencies=GRID, ring_white=0.0, ring_flicker=np.zeros(GRID.size),
                  replica_noise=np.zeros(GRID.size), replica_gain=0.0,
                  pump_noise=np.zeros(GRID.size), pump_on_time=0.0, temperature=1e-9,
                  detector_jitter=0.0, reference_noise=0.0)
    values.update(changes)
    return noise.Sources(**values)


def every_source():
    return sources(ring_white=2e-3, ring_flicker=3e3 / GRID, replica_noise=1e-15 * (1 + 1e6 / GRID),
                   replica_gain=1.1e9, pump_noise=4.5e-23 * (1 + 1e5 / GRID), pump_on_time=500e-12,
                   temperature=KELVIN, detector_jitter=0.5e-12, reference_noise=2e-15)


# ==============================================================================
# model
# ==============================================================================
def test_white_frequency_noise_gives_textbook_jitter():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade, at 1 GHz: 22.50 ps rms over 10 kHz to 25 MHz
    free = 2 * 10 ** (-100 / 10) * 1e6 ** 2
    quiet = loop(icp=1e-15)
    value = noise.jitter_s(quiet, sources(ring_white=free * (2 * np.pi) ** 2))
    expected = math.sqrt(free * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 1e9)
    assert value == pytest.approx(expected, rel=1e-3)
    assert value == pytest.approx(22.50e-12, rel=1e-3)


def test_jitter_is_taken_at_the_output_frequency():
    free = sources(ring_white=1e-2)
    assert (noise.jitter_s(loop(icp=1e-15, n=16), free) / noise.jitter_s(loop(icp=1e-15, n=24), free)
            == pytest.approx(24 / 16, rel=1e-6))


def test_reference_follows_closed_loop_at_low_offset():
    density = noise.phase_noise(loop(), sources(reference_noise=2e-15), [10e3, 25e6])["reference"]
    assert density[0] == pytest.approx(20 ** 2 * 2e-15, rel=0.01)
    assert density[1] < 0.05 * density[0]


def test_pump_follows_closed_loop_at_low_offset():
    lock = loop()
    measured = sources(pump_noise=np.full(GRID.size, 4e-23), pump_on_time=400e-12)
    density = noise.phase_noise(lock, measured, [10e3])["pump"][0]
    share = 400e-12 * 50e6
    assert density == pytest.approx((2 * np.pi * 20 / 17.7e-6) ** 2 * share * 4e-23, rel=0.01)
    doubled = dataclasses.replace(measured, pump_on_time=800e-12)
    assert noise.phase_noise(lock, doubled, [10e3])["pump"][0] == pytest.approx(2 * density, rel=1e-9)


def test_detector_edge_noise_at_low_offset():
    density = noise.phase_noise(loop(), sources(detector_jitter=1e-12), [10e3])["detector"][0]
    assert density == pytest.approx(20 ** 2 * 2 * (2 * np.pi * 1e-12) ** 2 * 50e6, rel=0.01)


def test_ring_is_suppressed_inside_the_loop_only():
    lock = loop()
    density = noise.phase_noise(lock, sources(ring_white=1e-2), [10e3, 25e6])["ring"]
    free = 1e-2 / (2 * np.pi * np.array([10e3, 25e6])) ** 2
    assert bandwidth_hz(lock) < 25e6 / 5
    assert density[0] < 1e-3 * free[0]
    assert density[1] == pytest.approx(free[1], rel=0.05)


def test_resistor_thermal_noise_between_the_filter_corners():
    quiet = loop(icp=1e-15)
    density = noise.phase_noise(quiet, sources(temperature=KELVIN), [400e3])["resistor"][0]
    volts = 4 * 1.380649e-23 * KELVIN * 5.3e3
    assert density == pytest.approx(volts * (1.5e9 / 400e3) ** 2, rel=0.03)


def test_replica_noise_through_its_gain():
    quiet = loop(icp=1e-15)
    measured = sources(replica_noise=np.full(GRID.size, 1e-15), replica_gain=1e9)
    density = noise.phase_noise(quiet, measured, [1e6])["replica"][0]
    assert density == pytest.approx(1e-15 * (1e9 / 1e6) ** 2, rel=1e-3)


def test_flicker_is_interpolated_from_the_table():
    quiet = loop(icp=1e-15)
    density = noise.phase_noise(quiet, sources(ring_flicker=1e4 / GRID), [3e5])["ring"][0]
    assert density == pytest.approx(1e4 / 3e5 / (2 * np.pi * 3e5) ** 2, rel=0.02)


def test_doubled_noise_raises_jitter_by_root_two():
    lock = loop()
    single = every_source()
    double = dataclasses.replace(
        single, ring_white=2 * single.ring_white,
        ring_flicker=2 * np.array(single.ring_flicker), replica_noise=2 * np.array(single.replica_noise),
        pump_noise=2 * np.array(single.pump_noise), temperature=2 * single.temperature,
        detector_jitter=math.sqrt(2) * single.detector_jitter,
        reference_noise=2 * single.reference_noise)
    assert noise.jitter_s(lock, double) == pytest.approx(math.sqrt(2) * noise.jitter_s(lock, single),
                                                         rel=1e-9)


def test_sources_add_in_power():
    parts = noise.jitter_by_source(loop(), every_source())
    assert set(parts) == {"ring", "replica", "resistor", "pump", "detector", "reference"}
    assert noise.jitter_s(loop(), every_source()) == pytest.approx(
        math.sqrt(sum(value ** 2 for value in parts.values())))


@pytest.mark.parametrize("field, value", [
    ("ring_white", float("nan")),
    ("ring_white", -1.0),
    ("replica_gain", "1e9"),
    ("pump_on_time", None),
    ("temperature", 0.0),
    ("detector_jitter", float("inf")),
    ("pump_noise", np.zeros(GRID.size - 1)),
    ("ring_flicker", ["a"] * GRID.size),
    ("replica_noise", np.full(GRID.size, -1e-15)),
    ("frequencies", GRID[::-1]),
])
def test_garbled_figure_fails(field, value):
    with pytest.raises(ParameterError):
        sources(**{field: value})


def test_missing_figure_fails():
    values = dataclasses.asdict(every_source())
    del values["pump_noise"]
    with pytest.raises(TypeError):
        noise.Sources(**values)


def test_offsets_outside_the_measured_grid_fail():
    with pytest.raises(ParameterError):
        noise.phase_noise(loop(), every_source(), [100.0, 1e6])
    with pytest.raises(ParameterError):
        noise.jitter_s(loop(), every_source(), 25e6, 10e3)


def test_pump_on_longer_than_a_cycle_fails():
    with pytest.raises(ParameterError):
        noise.phase_noise(loop(), sources(pump_on_time=30e-9), [1e6])


# ==============================================================================
# measurements
# ==============================================================================
PERIOD = 1e-9
RISES = np.arange(200) * PERIOD


def synthetic_runs(kicks, added, cycles=200):
    """Crossings of a run and of its kicked copy, each kick adding phase added[j]."""
    rises = np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    shift = np.zeros(2 * cycles)
    edges = np.concatenate((rises, falls))
    for time, phase in zip(kicks, added):
        shift[edges > time + 0.2e-9] -= phase / (2 * np.pi) * PERIOD
    moved = edges + shift
    return (rises, falls), (moved[:cycles], moved[cycles:])


def test_kick_response_recovers_a_known_isf():
    kicks = bench.kick_times(RISES, 5e-9)
    phases_in = 2 * np.pi * (((kicks + bench.KICK_EDGE + bench.KICK_FLAT / 2) / PERIOD) % 1)
    charge = 1e-17
    added = charge * (1e13 * np.sin(phases_in) + 2e12)
    reference, kicked = synthetic_runs(kicks, added)
    phases, sensitivity = bench.kick_response(reference, kicked, kicks, charge)

    # phases count from the kicked run's own rises, which earlier kicks have moved
    assert phases == pytest.approx(phases_in, abs=5e-3)
    assert sensitivity == pytest.approx(added / charge, rel=1e-3, abs=1e9)


def test_earlier_edges_are_a_phase_advance():
    kicks = bench.kick_times(RISES, 5e-9, count=4)
    reference, kicked = synthetic_runs(kicks, [0.01, 0.0, -0.02, 0.0])
    _, sensitivity = bench.kick_response(reference, kicked, kicks, 1e-15)
    assert sensitivity == pytest.approx([1e13, 0.0, -2e13, 0.0], abs=1e9)


def test_kick_response_refuses_lost_crossings_and_zero_charge():
    kicks = bench.kick_times(RISES, 5e-9, count=4)
    reference, kicked = synthetic_runs(kicks, [0.01] * 4)
    with pytest.raises(bench.MeasurementError):
        bench.kick_response(reference, (kicked[0][:-1], kicked[1]), kicks, 1e-15)
    with pytest.raises(bench.MeasurementError):
        bench.kick_response(reference, kicked, kicks, 0.0)


def test_kick_times_cover_the_cycle_evenly():
    kicks = bench.kick_times(RISES, 3e-9, count=32)
    shares = np.sort((kicks / PERIOD) % 1)
    assert shares == pytest.approx(np.arange(32) / 32, abs=1e-9)
    assert kicks[0] >= 3e-9
    assert np.min(np.diff(kicks)) > (bench.KICK_SPACING - 1) * PERIOD


def test_kick_times_follow_a_drifting_ring():
    periods = PERIOD * (1 + 0.004 * np.arange(200) / 200)
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    kicks = bench.kick_times(rises, 3e-9, count=32)
    cycle = np.searchsorted(rises, kicks, side="right") - 1
    shares = np.sort((kicks - rises[cycle]) / periods[cycle])
    assert shares == pytest.approx(np.arange(32) / 32, abs=1e-9)


def test_phases_come_from_the_kicked_run_when_the_plain_run_drifts():
    drifted = np.arange(200) * PERIOD * 1.003 + 20e-12
    kicks = bench.kick_times(drifted, 30e-9)
    centres = kicks + bench.KICK_EDGE + bench.KICK_FLAT / 2
    true_phases = 2 * np.pi * ((centres / PERIOD) % 1)
    reference, kicked = synthetic_runs(kicks, np.full(kicks.size, 1e-6))
    phases, _ = bench.kick_response(reference, kicked, kicks, 1e-17)
    assert phases == pytest.approx(true_phases, abs=1e-3)
    assert bench.largest_gap(phases) > 1.5 / bench.KICKS
    assert bench.largest_gap(phases) < bench.KICK_GAP


def test_kick_times_refuse_a_short_run():
    with pytest.raises(bench.MeasurementError):
        bench.kick_times(RISES[:100], 3e-9, count=32)


def test_largest_gap_of_even_and_uneven_phases():
    even = 2 * np.pi * np.arange(32) / 32
    assert bench.largest_gap(even) == pytest.approx(1 / 32)
    assert bench.largest_gap(np.delete(even, [5, 6])) == pytest.approx(3 / 32)
    assert bench.largest_gap(np.array([0.3, 0.1, 0.2]) * 2 * np.pi) == pytest.approx(0.8)
    assert bench.largest_gap(np.array([0.9, 0.1]) * 2 * np.pi) == pytest.approx(0.8)


@pytest.mark.parametrize("phases", [[1.0], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_largest_gap_refuses_garbled_phases(phases):
    with pytest.raises(bench.MeasurementError):
        bench.largest_gap(phases)


def test_fourier_fit_and_isf_figures():
    phases = np.linspace(0, 2 * np.pi, 40, endpoint=False)
    values = 0.5 + 3 * np.cos(phases) - 2 * np.sin(2 * phases)
    coefficients = bench.fourier_fit(phases, values, harmonics=3)
    assert bench.fourier_value(coefficients, [0.3]) == pytest.approx(
        0.5 + 3 * np.cos(0.3) - 2 * np.sin(0.6))
    rms, mean = bench.isf_figures(coefficients)
    assert mean == pytest.approx(0.5)
    assert rms == pytest.approx(math.sqrt(np.mean(values ** 2)))
    with pytest.raises(bench.MeasurementError):
        bench.fourier_fit(phases[:5], values[:5], harmonics=3)


def test_ring_noise_of_stationary_white_and_flicker():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    white, corner = 1e-23, 1e6
    spectra = np.tile(white * (1 + corner / GRID), (16, 1))
    steady = bench.ring_noise([2e12, 0, 0], phases, spectra, GRID, nodes=6)
    assert steady[0] == pytest.approx(6 * 4e24 * white, rel=0.01)
    low = GRID < 1e5
    assert steady[1][low] == pytest.approx(6 * 4e24 * white * corner / GRID[low], rel=0.01)

    # an ISF with no mean takes up no flicker
    swinging = bench.ring_noise([0, 2e12, 0], phases, spectra, GRID, nodes=6)
    assert swinging[0] == pytest.approx(6 * 2e24 * white, rel=0.01)
    assert np.max(swinging[1]) < 1e-6 * np.max(steady[1])


def test_ring_noise_weights_noise_by_the_isf_at_its_phase():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    active = np.where(np.abs(np.cos(phases)) > 0.9, 1.0, 0.0)
    spectra = np.outer(active, np.full(GRID.size, 1e-23))
    aligned = bench.ring_noise([0, 1e12, 0], phases, spectra, GRID, nodes=1)[0]
    crossed = bench.ring_noise([0, 0, 1e12], phases, spectra, GRID, nodes=1)[0]
    assert aligned > 3 * crossed


def test_ring_noise_refuses_bad_spectra():
    phases = np.linspace(0, 2 * np.pi, 4, endpoint=False)
    with pytest.raises(bench.MeasurementError):
        bench.ring_noise([1, 0, 0], phases, np.ones((3, GRID.size)), GRID)
    with pytest.raises(bench.MeasurementError):
        bench.ring_noise([1, 0, 0], phases, np.full((4, GRID.size), np.nan), GRID)


def test_frequency_of_known_edges():
    rises = np.arange(50) * 1.25e-9
    assert bench.frequency(rises, 10e-9, 50e-9) == pytest.approx(800e6)
    with pytest.raises(bench.MeasurementError):
        bench.frequency(rises, 10e-9, 12e-9)


def test_both_high_time_in_either_order():
    time = np.linspace(0, 10e-9, 10001)
    first = np.where((time > 2e-9) & (time < 2.5e-9), 1.8, 0.0)
    second = np.where((time > 2.1e-9) & (time < 2.8e-9), 1.8, 0.0)
    assert bench.both_high_time(time, first, second, 0.9, 1e-9, 9e-9) == pytest.approx(0.4e-9, rel=0.01)
    assert bench.both_high_time(time, second, first, 0.9, 1e-9, 9e-9) == pytest.approx(0.4e-9, rel=0.01)
    assert bench.both_high_time(time, first, np.zeros_like(time), 0.9, 1e-9, 9e-9) == 0
    with pytest.raises(bench.MeasurementError):
        bench.both_high_time(time, first, second, 0.9, 1e-9, 11e-9)


def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e3  2.0e-12\n 1.0e4  1.0e-12\n")
    frequencies, density = bench.read_spectrum(path)
    assert frequencies == pytest.approx([1e3, 1e4])
    assert density == pytest.approx([4e-24, 1e-24])


@pytest.mark.parametrize("text", ["", "1e3 x\n1e4 1e-12\n", "1e3 1e-12\n", "1e4 1e-12\n1e3 1e-12\n",
                                  "1e3 -1e-12\n1e4 1e-12\n"])
def test_read_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(bench.MeasurementError):
        bench.read_spectrum(path)


def test_read_spectrum_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.read_spectrum(tmp_path / "absent.txt")


def test_table_total_is_the_power_sum(tmp_path):
    path = tmp_path / "phase_noise.csv"
    offsets = np.array([1e4, 1e6, 2.5e7])
    bench.write_table(path, loop(), every_source(), offsets)
    rows = np.loadtxt(path, delimiter=",", skiprows=1)
    header = path.read_text().splitlines()[0].split(",")
    assert header[0] == "offset_hz" and header[-1] == "total"
    assert rows[:, 0] == pytest.approx(offsets)
    power = np.sum(10 ** (rows[:, 1:-1] / 10), axis=1)
    assert 10 * np.log10(power) == pytest.approx(rows[:, -1], abs=0.01)


# ==============================================================================
# runs left out
# ==============================================================================
def fake_pump_run(monkeypatch, tmp_path):
    """kit.run that writes a flat pump spectrum and records each deck's name."""
    names = []

    def run(deck, bench_name, name, timeout_s=None):
        names.append(name)
        rows = "\n".join(f"{f:.6e} {3e-12:.6e}" for f in GRID)
        (tmp_path / f"{name}.txt").write_text(rows + "\n")
        return "pump_dc_a = 4.0e-09\n"

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit, "run", run)
    return names


def test_pump_without_overlap_runs_only_its_noise(monkeypatch, tmp_path):
    names = fake_pump_run(monkeypatch, tmp_path)
    frequencies, density, on_time, net = bench.measure_pump("noise", 1.8, 0.8, overlap=False)
    assert names == ["noise_pump"]
    assert on_time is None
    assert net == pytest.approx(4.0e-9)
    assert density == pytest.approx(np.full(GRID.size, 9e-24))


@pytest.mark.parametrize("period", [float("nan"), 0.0, -1e-9, 20e-9])
def test_ring_refuses_a_garbled_period_before_any_run(monkeypatch, tmp_path, period):
    names = fake_pump_run(monkeypatch, tmp_path)
    with pytest.raises(bench.MeasurementError):
        bench.measure_ring("noise", 1.8, 6, 0.8, {}, period=period)
    assert names == []


# ==============================================================================
# file tags and time steps
# ==============================================================================
@pytest.mark.parametrize("tag", ["../n16_", "n16 ", "n16.", None, 16])
def test_a_tag_that_is_no_plain_name_fails(tag):
    with pytest.raises(bench.MeasurementError):
        bench.check_tag(tag)


def test_pump_files_carry_the_tag(monkeypatch, tmp_path):
    names = fake_pump_run(monkeypatch, tmp_path)
    bench.measure_pump("noise", 1.8, 0.8, overlap=False, tag="n16_")
    assert names == ["n16_noise_pump"]


def fake_ring_runs(monkeypatch, tmp_path, slope):
    """kit.run that writes a ring waveform for each wrdata of a deck, at a
    frequency that rises by slope (Hz/V) with vtail above 0.5 V and with
    vctrl below 0.9 V. Returns the names of the files written."""
    written = []

    def run(deck, bench_name, name, timeout_s=None):
        vctrl = float(deck.split("vctrl    vctrl    0  dc ")[1].split()[0])
        volts = 0.5
        for line in deck.splitlines():
            if line.startswith("alter vtail dc = "):
                volts = float(line.split("=")[1])
            if line.startswith("wrdata "):
                path = line.split()[1]
                rate = 1e9 + slope * ((volts - 0.5) - (vctrl - 0.9))
                time = np.arange(0.0, 41e-9, 5e-12)
                phase = 2 * np.pi * rate * time
                columns = [time, np.sin(phase), time, -np.sin(phase)]
                np.savetxt(tmp_path / path, np.stack(columns, axis=1))
                written.append(path)
        return ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit, "run", run)
    return written


def test_replica_gain_of_known_rates_with_two_tags_in_one_folder(monkeypatch, tmp_path):
    written = fake_ring_runs(monkeypatch, tmp_path, 2e9)
    first = bench.measure_vbn_gain("noise", 1.8, 6, 0.9, 0.5, tag="n16_")
    second = bench.measure_vbn_gain("noise", 1.8, 6, 0.9, 0.5, tag="n24_")
    assert first == pytest.approx(2e9, rel=0.02)
    assert second == pytest.approx(2e9, rel=0.02)
    assert sorted(written) == ["n16_noise_vbn_high.txt", "n16_noise_vbn_low.txt",
                               "n24_noise_vbn_high.txt", "n24_noise_vbn_low.txt"]


class Stop(Exception):
    pass


def test_plain_run_is_coarser_than_the_kicked_runs(monkeypatch, tmp_path):
    plain = {}

    def run(deck, bench_name, name, timeout_s=None):
        plain[name] = deck
        time = np.arange(0.0, 200e-9, 10e-12)
        wave = np.sin(2 * np.pi * time / 1.25e-9)
        np.savetxt(tmp_path / f"{name}.txt", np.stack([time, wave, time, -wave], axis=1))
        return ""

    def run_all(decks, bench_name, jobs=4):
        kicked.update(decks)
        raise Stop

    kicked = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit, "run", run)
    monkeypatch.setattr(bench.kit, "run_all", run_all)
    with pytest.raises(Stop):
        bench.measure_ring("noise", 1.8, 6, 0.8, {}, period=1.25e-9, tag="n16_")

    def largest_step(deck):
        return float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[-1])

    assert list(plain) == ["n16_noise_plain"]
    assert sorted(kicked) == ["n16_noise_kicked", "n16_noise_unkicked"]
    assert largest_step(plain["n16_noise_plain"]) == pytest.approx(1.25e-9 / bench.PLAIN_STEPS, rel=1e-3)
    for deck in kicked.values():
        assert largest_step(deck) == pytest.approx(1.25e-9 / bench.STEPS, rel=1e-3)
    assert bench.PLAIN_STEPS < bench.STEPS
    times = [deck.split("pwl(")[1].split(")")[0].split()[::2] for deck in kicked.values()]
    assert times[0] == times[1]


# ==============================================================================
# pump overlap and an overlap given by another thread
# ==============================================================================
def fake_overlap_run(monkeypatch, tmp_path, both_on, text=None):
    """kit.run that writes up and dn of the overlap deck, both high for
    both_on each 20 ns cycle after the first, which has twice as long, or
    text in place of the waves."""
    names = []

    def run(deck, bench_name, name, timeout_s=None):
        names.append(name)
        if text is not None:
            (tmp_path / f"{name}.txt").write_text(text)
            return ""
        stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
        time = np.arange(0.0, stop, 1e-12)
        phase = (time - 10e-9) % 20e-9
        up = np.where(phase < 2e-9, 1.8, 0.0)
        down = np.where(phase < np.where(time < 25e-9, 2 * both_on, both_on), 1.8, 0.0)
        np.savetxt(tmp_path / f"{name}.txt", np.stack([time, up, time, down], axis=1))
        return ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.kit, "header", lambda name: tmp_path / "header.spice")
    monkeypatch.setattr(bench.kit, "netlist", lambda cells, parents=(): "")
    monkeypatch.setattr(bench.kit, "run", run)
    return names


@pytest.mark.parametrize("both_on", [300e-12, 600e-12])
def test_overlap_of_a_known_cycle(monkeypatch, tmp_path, both_on):
    names = fake_overlap_run(monkeypatch, tmp_path, both_on)
    assert bench.measure_overlap("noise", 1.8, 0.8, tag="n20_") == pytest.approx(both_on, abs=2e-12)
    assert names == ["n20_noise_overlap"]


def test_overlap_of_a_missing_or_garbled_record_fails(monkeypatch, tmp_path):
    fake_overlap_run(monkeypatch, tmp_path, 300e-12, text="0 0 0\n")
    with pytest.raises(bench.MeasurementError):
        bench.measure_overlap("noise", 1.8, 0.8)
    monkeypatch.setattr(bench.kit, "run", lambda deck, bench_name, name, timeout_s=None: "")
    with pytest.raises(bench.MeasurementError):
        bench.measure_overlap("noise", 1.8, 0.8, tag="n24_")


def fake_sources_runs(monkeypatch, order):
    def ring(bench_name, vdd, band, vctrl, details, period, tag):
        order.append("ring")
        return GRID, 1e-3, np.zeros(GRID.size), np.zeros(GRID.size), 0.85

    def gain(bench_name, vdd, band, vctrl, vbn, tag):
        order.append("gain")
        return 3e9

    def pump(bench_name, vdd, vctrl, overlap=True, tag=""):
        order.append("pump with overlap" if overlap else "pump")
        return GRID, np.full(GRID.size, 4e-23), 400e-12 if overlap else None, 1.5e-8

    monkeypatch.setattr(bench, "measure_ring", ring)
    monkeypatch.setattr(bench, "measure_vbn_gain", gain)
    monkeypatch.setattr(bench, "measure_pump", pump)
    monkeypatch.setattr(bench.kit, "corner", lambda: ("ss", 1.71, 105.0))


def test_an_overlap_function_is_called_after_the_point_s_own_runs(monkeypatch):
    order = []
    fake_sources_runs(monkeypatch, order)

    def overlap():
        order.append("overlap")
        return 444.8e-12

    details = {}
    found = bench.measure_sources("noise", 1.71, 2, 0.8, on_time_s=overlap, details=details, tag="n16_")
    assert order == ["ring", "gain", "pump", "overlap"]
    assert found.pump_on_time == pytest.approx(444.8e-12)
    assert details["pump_on_time_ps"] == pytest.approx(444.8)


def test_a_failed_overlap_function_fails_the_sources(monkeypatch):
    order = []
    fake_sources_runs(monkeypatch, order)

    def overlap():
        raise bench.MeasurementError("overlap run failed")

    with pytest.raises(bench.MeasurementError, match="overlap run failed"):
        bench.measure_sources("noise", 1.71, 2, 0.8, on_time_s=overlap)


def test_sources_without_an_overlap_run_their_own(monkeypatch):
    order = []
    fake_sources_runs(monkeypatch, order)
    found = bench.measure_sources("noise", 1.71, 2, 0.8)
    assert order == ["ring", "gain", "pump with overlap"]
    assert found.pump_on_time == pytest.approx(400e-12)


def test_ring_decks_keep_exactly_the_vectors_they_write():
    deck = bench.ring_deck("noise", 1.8, 6, 0.8, 50e-9, 5e-12, "", "n20_noise_kicked",
                           "v(ring_p) v(ring_n) v(ring_n1p)")
    lines = deck.splitlines()
    saved = next(line for line in lines if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata "))
    assert lines.index(saved) < lines.index(next(line for line in lines if line.startswith("tran ")))
    assert saved.split()[1:] == written.split()[2:] == ["v(ring_p)", "v(ring_n)", "v(ring_n1p)"]
    assert written.split()[1] == "n20_noise_kicked.txt"
