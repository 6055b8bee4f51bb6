# ==============================================================================
# test_vco_bench.py   Tests of the ring bench's measures
# ==============================================================================
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import bands  # noqa: E402
from waveform import MeasurementError  # noqa: E402

# layout/vco.py has the same module name
SPEC = importlib.util.spec_from_file_location("vco_bench", BENCHES / "vco.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def record(hz, stop, points_per_cycle=60, vdd=1.8, drop=None):
    """Ring differential sine and the converter's square clock at hz."""
    time = np.linspace(0, stop, int(stop * hz * points_per_cycle) + 1)
    ring = 0.4 * np.sin(2 * np.pi * hz * time)
    clock = np.where(np.mod(time * hz, 1.0) < 0.5, vdd, 0.0)
    if drop is not None:
        clock[(time > drop) & (time < drop + 1.5 / hz)] = 0.0
    return time, ring, clock


def test_frequency_of_a_known_clock():
    time, ring, clock = record(2.5e9, 20e-9)
    assert bench.clock_frequency(time, ring, clock, 1.8, 2e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_from_start_on_only():
    early, ring_early, clock_early = record(1e9, 10e-9)
    late, ring_late, clock_late = record(3e9, 20e-9)
    time = np.concatenate((early, 10e-9 + late[1:]))
    ring = np.concatenate((ring_early, ring_late[1:]))
    clock = np.concatenate((clock_early, clock_late[1:]))
    assert bench.clock_frequency(time, ring, clock, 1.8, 11e-9) == pytest.approx(3e9, rel=1e-3)


def test_too_few_cycles_fail():
    time, ring, clock = record(1e9, 15e-9)
    with pytest.raises(MeasurementError, match="whole cycles"):
        bench.clock_frequency(time, ring, clock, 1.8, 2e-9)


def test_missed_converter_edges_fail():
    time, ring, clock = record(2e9, 20e-9, drop=5e-9)
    with pytest.raises(MeasurementError, match="missed edges"):
        bench.clock_frequency(time, ring, clock, 1.8, 2e-9)


def test_extra_converter_edges_fail():
    # a clock at twice the ring's rate
    time, _, clock = record(2e9, 30e-9)
    ring = 0.4 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasurementError, match="ring cycles"):
        bench.clock_frequency(time, ring, clock, 1.8, 2e-9)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0 0 0 0\n1e-12 0.1 nonsense 0 0 0\n")
    with pytest.raises(MeasurementError):
        bands.read_waves(path)


def test_waveform_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0\n1e-12 0.1 0.2\n")
    with pytest.raises(MeasurementError, match="columns"):
        bands.read_waves(path)


def test_repeated_breakpoints_are_dropped(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0 0 0 0\n1e-12 1 1 1 1 1\n1e-12 1 1 1 1 1\n2e-12 2 2 2 2 2\n")
    time, waves = bands.read_waves(path)
    assert time.tolist() == [0, 1e-12, 2e-12]
    assert waves["v(en)"].tolist() == [0, 1, 2]


def test_a_drifting_ring_is_unsettled():
    # period stretching by 20 % over the record, as after an overshooting start
    time = np.linspace(0, 30e-9, 60001)
    phase = 2e9 * (time - time ** 2 / (2 * 150e-9))
    clock = np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)
    ring = 0.4 * np.sin(2 * np.pi * phase)
    with pytest.raises(bench.Unsettled, match="drifts"):
        bench.clock_frequency(time, ring, clock, 1.8, 1e-9)
