# ==============================================================================
# test_tables.py   Result tables from a sign-off run
# ==============================================================================
import json
import os
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tables"


def run_folder(tmp_path, values=None):
    folder = tmp_path / "run" / "whexa"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", folder / "report.json")
    if values is None:
        shutil.copy(CASES / "values.csv", folder / "spec" / "values.csv")
    else:
        (folder / "spec" / "values.csv").write_text(values)
    return tmp_path / "run"


def configuration():
    return {"whexa": [CASES / "limits.toml", CASES / "project.toml"]}


# ------------------------------------------------------------------ cells
def test_limit_text():
    assert tables.limit({"name": "a", "max": 800, "unit": "MHz"}) == "at most 800 MHz"
    assert tables.limit({"name": "a", "min": 20, "unit": "%"}) == "at least 20 %"
    assert tables.limit({"name": "a", "min": 450, "max": 550}) == "450 to 550"
    assert tables.limit({"name": "a", "max": -35, "stretch": True}) == "at most -35, stretch"
    with pytest.raises(tables.TableError):
        tables.limit({"name": "a"})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_follows_the_limit_in_either_order(order):
    found = dict(list({"a": (3.0, "3.0"), "b": (7.0, "7.0")}.items())[::order])
    assert tables.worst({"max": 10}, found) == (7.0, "7.0")
    assert tables.worst({"min": 1}, found) == (3.0, "3.0")
    assert tables.worst({"min": 1, "max": 10}, found) == (3.0, "3.0")
    assert tables.worst({"min": 1, "max": 8}, found) == (7.0, "7.0")


def test_samples_give_their_worst_at_the_typical_corner():
    values = tables.read_values(CASES / "values.csv")
    entry = {"name": "static_phase_mismatch", "max": 150, "samples": 3}
    assert tables.corner_cells(entry, values["static_phase_mismatch"]) == ["81.7", "", ""]


def test_status_names_out_of_reach_and_pending_rows():
    statuses = {"a": "pass", "b": "fail", "c": "fail", "d": "fail"}
    pending = {"b": "out of reach (locked limits): best", "c": "not met: reason"}
    assert tables.status("a", statuses, pending) == "met"
    assert tables.status("b", statuses, pending) == "out of reach"
    assert tables.status("c", statuses, pending) == "pending"
    assert tables.status("d", statuses, pending) == "not met (fail)"
    with pytest.raises(tables.TableError):
        tables.status("e", statuses, pending)


# ------------------------------------------------------------------ whole tables
def test_table_from_a_run(tmp_path):
    blocks = tables.tables(run_folder(tmp_path), configuration(), CASES / "pending")
    lines = blocks["whexa"].splitlines()
    assert lines[0] == "`signoff run --release` of whexa ended SIGNOFF PASS."
    assert ("| range_low, lowest frequency | at most 800 MHz | 175.6 | 159.2 | 224.4 "
            "| bands bench, extracted ring and pump | met |") in lines
    assert ("| pfd_one_shot, one-shot margin | at least 0 mV | -969.2 | -923.1 | -980.3 "
            "| pfdcp bench, extracted detector and pump | out of reach |") in lines
    assert ("| hold_coverage, smaller margin at the hold voltage | at least 5 % | 40.59 | 6.29 "
            "| 6.69 | bands bench, extracted ring and pump | met |") in lines


def test_document_block_is_replaced_once(tmp_path):
    document = tmp_path / "document.md"
    shutil.copy(CASES / "document.md", document)
    text = tables.replace(document.read_text(), "whexa", "new table")
    assert "new table" in text and "old table" not in text
    assert text.endswith("After the table.\n")
    with pytest.raises(tables.TableError):
        tables.replace(text + text, "whexa", "again")
    with pytest.raises(tables.TableError):
        tables.replace("no markers", "whexa", "table")


# ------------------------------------------------------------------ bad inputs
def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    run = run_folder(tmp_path, "row,where,value,unit,netlist\nrange_low,tt,fast,MHz,configured\n")
    with pytest.raises(tables.TableError):
        tables.tables(run, configuration(), CASES / "pending")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nrange_low,1\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_row_missing_from_the_report_fails(tmp_path):
    run = run_folder(tmp_path)
    report = json.loads((run / "whexa" / "report.json").read_text())
    report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    (run / "whexa" / "report.json").write_text(json.dumps(report))
    with pytest.raises(tables.TableError):
        tables.tables(run, configuration(), CASES / "pending")


def test_garbled_report_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "whexa" / "report.json").write_text("{")
    with pytest.raises(tables.TableError):
        tables.tables(run, configuration(), CASES / "pending")


def test_row_of_an_unknown_bench_fails():
    rows = {"a": {"name": "a", "figure": "nobench.x", "max": 1}}
    with pytest.raises(tables.TableError):
        tables.table(rows, ["a"], {"a": {"tt": (0.5, "0.5")}}, {"a": "pass"}, {})


# ------------------------------------------------------------------ bench times
def bench_run(spec, bench, where, start, end, log):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/x.py\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_bench_times_give_wall_and_cpu(tmp_path):
    bench_run(tmp_path, "bands", "tt", 1000.0, 1000.0 + 26.4 * 60, "x = 1\ncpu_s = 1913\n")
    bench_run(tmp_path, "phasewin", "ss", 50.0, 50.0 + 114, "x = 2\n")
    lines = tables.bench_times(tmp_path).splitlines()
    assert lines[2] == "| bands | tt | 26.4 | 1913 |"
    assert lines[3] == "| phasewin | ss | 1.9 | not printed |"


def test_bench_times_of_an_empty_or_broken_run_fail(tmp_path):
    with pytest.raises(tables.TableError):
        tables.bench_times(tmp_path)
    bench_run(tmp_path, "bands", "tt", 2000.0, 1000.0, "cpu_s = 1\n")
    with pytest.raises(tables.TableError):
        tables.bench_times(tmp_path)
    (tmp_path / "bands" / "tt" / "command.log").unlink()
    with pytest.raises(tables.TableError):
        tables.bench_times(tmp_path)
