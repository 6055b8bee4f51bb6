# ==============================================================================
# test_harness.py   Trace measures of the logic testbench
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harness  # noqa: E402


def trace(pump="", hold="", status=None):
    """Samples from strings of 0 and 1, one character a cycle."""
    length = max(len(pump), len(hold), len(status or []))
    return [{"pump_en": pump[k] == "1" if k < len(pump) else False,
             "hold": hold[k] == "1" if k < len(hold) else False,
             "status": status[k] if status else None} for k in range(length)]


# ------------------------------------------------------------------------------
# TRACK runs
# ------------------------------------------------------------------------------
def test_runs_of_pump_en_in_order():
    assert harness.tracks(trace(pump="0111001111100")) == [3, 5]
    assert harness.tracks(trace(pump="0111110011100")) == [5, 3]


def test_run_still_open_at_the_end_counts():
    assert harness.tracks(trace(pump="001111")) == [4]
    assert harness.tracks(trace(pump="0000")) == []


def test_searches_count_runs_of_hold():
    assert harness.searches(trace(hold="0011100011110001")) == 3
    # a search under way when the trace starts counts too
    assert harness.searches(trace(hold="1100111")) == 2
    assert harness.searches(trace(hold="000")) == 0


# ------------------------------------------------------------------------------
# Failed state
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("status, wanted", [(0xE0, True), (0x60, True), (0x50, False),
                                            (0xD0, False), (None, False)])
def test_failed_reads_the_state_field(status, wanted):
    assert harness.failed({"status": status}) is wanted


def test_state_field_is_bits_6_to_4():
    assert harness.state_of(0x5F) == 5
    assert harness.state_of(0xE3) == 6


def test_sample_without_its_fields_fails():
    with pytest.raises(KeyError):
        harness.tracks([{"hold": True}])
    with pytest.raises(KeyError):
        harness.failed({"pump_en": True})
