# ==============================================================================
# test_logic_bench.py   Reading the reset test and the case results
# ==============================================================================
import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import logic  # noqa: E402


def lines(*entries):
    return [json.dumps(entry) for entry in entries]


PLAN = {"plan": ["lock", "bypass"]}


def test_failed_checks_are_counted_once_each():
    results = lines(PLAN,
                    {"case": "lock", "check": "locks", "passed": True},
                    {"case": "lock", "check": "band", "passed": False, "detail": "band 3"},
                    {"case": "lock", "note": "locked 9.42 us after enable"},
                    {"case": "lock", "complete": True},
                    {"case": "bypass", "check": "set", "passed": False},
                    {"case": "bypass", "check": "cleared", "passed": False},
                    {"case": "bypass", "complete": True})
    failures, cases = logic.tally(results)
    assert failures == 3
    assert cases["lock"]["failed"] == ["band band 3"]
    assert cases["lock"]["checks"] == 2 and cases["bypass"]["checks"] == 2


def test_all_passed_is_zero():
    results = lines(PLAN, {"case": "lock", "check": "locks", "passed": True},
                    {"case": "lock", "complete": True},
                    {"case": "bypass", "check": "set", "passed": True},
                    {"case": "bypass", "complete": True})
    assert logic.tally(results)[0] == 0


def test_unfinished_case_fails():
    results = lines(PLAN, {"case": "lock", "check": "locks", "passed": True},
                    {"case": "lock", "complete": True},
                    {"case": "bypass", "check": "set", "passed": True})
    with pytest.raises(logic.BenchError, match="bypass"):
        logic.tally(results)


def test_missing_plan_fails():
    with pytest.raises(logic.BenchError, match="plan"):
        logic.tally(lines({"case": "lock", "complete": True}))


def test_garbled_line_fails():
    with pytest.raises(logic.BenchError, match="line 2"):
        logic.tally(lines(PLAN) + ['{"case": "lock", "check"'])


def test_unknown_outputs_read():
    log = "unknown_outputs = 2\nunknown: band\nunknown: p\n"
    assert logic.unknown_outputs(log) == 2


@pytest.mark.parametrize("log", ["", "unknown_outputs = \n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                 "VVP error: could not open file\n"])
def test_unknown_outputs_missing_or_garbled_fails(log):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(log)


def test_missing_simulator_fails():
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.tool("nokit-iverilog")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "whexa_ctrl.sv"
    broken.write_text("module whexa_ctrl(input logic a;\nendmodule\n")
    monkeypatch.setattr(logic, "RTL", [broken])
    with pytest.raises(logic.BenchError, match="compile"):
        logic.reset_test(tmp_path)
