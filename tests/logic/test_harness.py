# ==============================================================================
# test_harness.py   Trace measures of the logic testbench
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import harness  # noqa: E402


def trace(pump="", hold="", status=None, en=None):
    """Samples from strings of 0 and 1, one character a cycle. en is high
    throughout unless given."""
    length = max(len(pump), len(hold), len(status or []))
    en = "1" * length if en is None else en
    return [{"pump_en": pump[k] == "1" if k < len(pump) else False,
             "hold": hold[k] == "1" if k < len(hold) else False,
             "en": en[k] == "1" if k < len(en) else False,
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


def test_searches_leave_out_hold_in_bias_and_failed():
    # BIAS, HOLD and search, TRACK, FAILED: one try
    assert harness.searches(trace(hold="1111100111", en="0011111000")) == 1
    assert harness.searches(trace(hold="1111100111", en="1111111111")) == 2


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


# ------------------------------------------------------------------------------
# Order at each entry to HOLD
# ------------------------------------------------------------------------------
BIAS_CYCLES = 3
SIGNALS = ("state", "bias_en", "en", "hold", "div_rst", "pump_en", "band")


def sequence(**columns):
    """Samples from strings, one character a cycle. state and band are digits,
    manual a digit or '-' for none."""
    length = len(columns["state"])
    samples = []
    for k in range(length):
        sample = {"cycle": k}
        for name in SIGNALS:
            sample[name] = int(columns[name][k]) if name in columns else 0
        manual = columns.get("manual", "-" * length)[k]
        sample["manual"] = None if manual == "-" else int(manual)
        samples.append(sample)
    return samples


def good_start():
    # OFF, three cycles of BIAS, HOLD for two, then TRACK
    return dict(state="0111225", bias_en="0111111", en="0000111", hold="0111110",
                div_rst="1111000", pump_en="0000001", band="0000000")


def test_first_entry_in_order():
    trace = sequence(**good_start())
    assert harness.hold_entries(trace) == [4]
    assert harness.order_faults(trace, BIAS_CYCLES) == []


def test_relock_from_track_keeps_en():
    trace = sequence(state="5555225", bias_en="1111111", en="1111111", hold="0000110",
                     div_rst="0000000", pump_en="1111001", band="3333333")
    assert harness.hold_entries(trace) == [4]
    assert harness.order_faults(trace, BIAS_CYCLES) == []


@pytest.mark.parametrize("signal, column, wanted", [
    ("en", "0001111", "outside an entry"),           # en one edge early
    ("div_rst", "1111100", "entry"),                   # div_rst one edge late
    ("pump_en", "0000111", "pump_en 1 at the entry"),
    ("bias_en", "0011111", "bias_en high for under 3"),
    ("band", "0000010", "band moved from 0 to 1"),
    ("hold", "0011110", "hold low during BIAS"),       # filter left floating in BIAS
    ("hold", "0000110", "hold low during BIAS"),       # the order before the filter was held in BIAS
])
def test_broken_order_is_reported(signal, column, wanted):
    columns = good_start()
    columns[signal] = column
    faults = harness.order_faults(sequence(**columns), BIAS_CYCLES)
    assert any(wanted in fault for fault in faults), faults


def test_hold_rises_only_into_bias_hold_or_failed():
    # TRACK, FAILED on the third edge, then a restart into HOLD
    columns = dict(state="5566225", bias_en="1111111", en="1100111", hold="0011110",
                   div_rst="0011000", pump_en="1100001", band="3333333")
    assert harness.order_faults(sequence(**columns), BIAS_CYCLES) == []
    columns["hold"] = "0111110"                        # hold up one edge early, in TRACK
    faults = harness.order_faults(sequence(**columns), BIAS_CYCLES)
    assert any("outside an entry" in fault for fault in faults), faults


def test_manual_band_must_be_driven():
    columns = good_start()
    columns["manual"] = "-666666"
    assert any("manual band 6" in fault
               for fault in harness.order_faults(sequence(**columns), BIAS_CYCLES))
    columns["band"] = "0666666"
    assert harness.order_faults(sequence(**columns), BIAS_CYCLES) == []


def test_cycles_before_start_are_left_out():
    columns = good_start()
    columns["en"] = "0001111"
    assert harness.order_faults(sequence(**columns), BIAS_CYCLES, start=5) == []


def test_order_sample_without_its_fields_fails():
    trace = sequence(**good_start())
    del trace[4]["div_rst"]
    with pytest.raises(KeyError):
        harness.order_faults(trace, BIAS_CYCLES)
