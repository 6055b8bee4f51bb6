# ==============================================================================
# test_flow.py   Tests of the flow script's report parsing
# ==============================================================================
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))
import run  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reorder(text, order):
    """The same report with the paths section's paths in another order."""
    start = text.index("== paths\n") + len("== paths\n")
    end = text.index("== end paths\n")
    blocks = re.split(r"(?m)^(?=Startpoint: )", text[start:end])
    paths = [block.rstrip("\n") + "\n\n" for block in blocks[1:]]
    return text[:start] + blocks[0] + "".join(paths[i] for i in order) + text[end:]


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
def test_setup_slack_is_the_reported_worst():
    assert run.worst_slack(case("slow.log")) == pytest.approx(0.9189, abs=1e-9)


# fast_violated.log is fast.log with the removal time of its worst path raised
# by 0.1421 ns, so that path misses by 0.0412 ns.
def test_negative_slack_stays_negative():
    assert run.worst_slack(case("fast_violated.log")) == pytest.approx(-0.0412, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2), (2, 0, 1)])
def test_worst_path_in_any_order(order):
    assert run.worst_slack(reorder(case("slow.log"), order)) == pytest.approx(0.9189, abs=1e-9)
    assert run.worst_slack(reorder(case("fast.log"), order)) == pytest.approx(0.1009, abs=1e-9)
    assert run.worst_slack(reorder(case("fast_violated.log"), order)) == pytest.approx(-0.0412, abs=1e-9)


def test_path_slacks_keep_each_value():
    body = run.section(case("fast.log"), "paths")
    assert run.path_slacks(body) == [0.1539, 0.1009, 0.1549]


def test_gray_bus_timed_by_its_bound():
    assert run.gray_bound(case("slow.log")) == pytest.approx(4.3208, abs=1e-9)


# ------------------------------------------------------------------------------
# Missing or garbled timing reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("marker", ["== paths\n", "== end paths\n", "== worst\n", "== end worst\n"])
def test_missing_section_raises(marker):
    with pytest.raises(run.FlowError):
        run.worst_slack(case("slow.log").replace(marker, ""))


def test_repeated_section_raises():
    text = case("fast.log")
    with pytest.raises(run.FlowError):
        run.worst_slack(text + run.section(text, "paths").join(["== paths", "== end paths\n"]))


def test_garbled_slack_line_raises():
    with pytest.raises(run.FlowError):
        run.worst_slack(case("slow.log").replace("0.9189   slack (MET)", "0.91x9   slack (MET)"))


def test_sign_against_verdict_raises():
    with pytest.raises(run.FlowError):
        run.worst_slack(case("fast.log").replace("0.1009   slack (MET)", "-0.1009   slack (MET)"))


def test_path_without_slack_raises():
    with pytest.raises(run.FlowError):
        run.worst_slack(case("fast.log").replace("0.1549   slack (MET)", ""))


def test_empty_path_list_raises():
    with pytest.raises(run.FlowError):
        run.worst_slack("== paths\nNo paths found.\n== end paths\n== worst\nworst slack max 1.0\n== end worst\n")


def test_worst_disagreeing_with_paths_raises():
    with pytest.raises(run.FlowError):
        run.worst_slack(case("slow.log").replace("worst slack max 0.9189", "worst slack max 0.5000"))


def test_gray_bit_without_bound_raises():
    before, after = case("slow.log").rsplit("max_delay", 1)
    text = before + "clock ref_clk" + after
    with pytest.raises(run.FlowError):
        run.gray_bound(text)


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_clean_route():
    assert run.route_violations(case("route_clean.json"), case("route_clean.rpt")) == 0


def test_violations_counted():
    assert run.route_violations(case("route_three.json"), case("route_three.rpt")) == 3


def test_metrics_and_report_disagreeing_raise():
    with pytest.raises(run.FlowError):
        run.route_violations(case("route_clean.json"), case("route_three.rpt"))
    with pytest.raises(run.FlowError):
        run.route_violations(case("route_three.json"), case("route_clean.rpt"))


@pytest.mark.parametrize("metrics", ["", "{", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_metrics_raise(metrics):
    with pytest.raises(run.FlowError):
        run.route_violations(metrics, "")


# ==============================================================================
# make's print target
# ==============================================================================
NESTED = """make[1]: Entering directory '/tmp/flow'
SLOW_LIB_FILES: /kit/slow.lib
make[1]: Leaving directory '/tmp/flow'
"""


def test_printed_value_under_an_outer_make():
    assert run.printed(NESTED, "SLOW_LIB_FILES") == ["/kit/slow.lib"]


def test_printed_value_alone():
    assert run.printed("FAST_LIB_FILES: /kit/fast.lib\n", "FAST_LIB_FILES") == ["/kit/fast.lib"]


@pytest.mark.parametrize("text", ["", "make[1]: Leaving directory '/tmp/flow'\n",
                                  "SLOW_LIB_FILES: /a.lib\nSLOW_LIB_FILES: /b.lib\n"])
def test_printed_value_missing_or_repeated_raises(text):
    with pytest.raises(run.FlowError):
        run.printed(text, "SLOW_LIB_FILES")
