#!/usr/bin/env python3
# ==============================================================================
# logic.py   Reset test and self-checking bench of whexa_ctrl
# ==============================================================================
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "whexa_pkg.sv", ROOT / "rtl" / "whexa_ctrl.sv"]
TESTS = ROOT / "tests" / "logic"
TOP = "whexa_ctrl"


class BenchError(RuntimeError):
    pass


def workdir():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "logic"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


# ==============================================================================
# reset test
# ==============================================================================
def unknown_outputs(log):
    """Count from the reset test's log. A missing or repeated line raises."""
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, RTL),
                               str(TESTS / "reset_tb.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test ended with code {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"# reset test, {line}")
    return unknown_outputs(run.stdout)


# ==============================================================================
# cocotb cases
# ==============================================================================
def tally(lines):
    """Failed checks over every case, and a summary line a case.

    Every case that the bench planned must have finished. A garbled line, a
    case with no end or a plan that is missing raises.
    """
    plan, cases = None, {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"results line {number} is not JSON") from None
        if "plan" in entry:
            plan = entry["plan"]
            continue
        case = cases.setdefault(entry["case"], {"checks": 0, "failed": [], "notes": [],
                                                "complete": False})
        if "check" in entry:
            case["checks"] += 1
            if not entry["passed"]:
                case["failed"].append(f"{entry['check']} {entry.get('detail', '')}".strip())
        elif "note" in entry:
            case["notes"].append(entry["note"])
        elif entry.get("complete"):
            case["complete"] = True
    if plan is None:
        raise BenchError("the bench wrote no plan of its cases")
    missing = [name for name in plan if not cases.get(name, {}).get("complete")]
    if missing:
        raise BenchError(f"cases that did not finish: {', '.join(missing)}")
    failures = sum(len(case["failed"]) for case in cases.values())
    return failures, cases


def cocotb_cases(folder):
    from cocotb_tools.runner import get_results, get_runner

    tool("iverilog")
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                     always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise BenchError(f"RTL does not compile: {error}") from None
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    sys.path.insert(0, str(TESTS))
    environment = {"WHEXA_LOGIC_RESULTS": str(results)}
    xml = runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                      extra_env=environment, seed=1, log_file=folder / "cases.log")
    try:
        tests, errors = get_results(pathlib.Path(xml))
    except RuntimeError as error:
        raise BenchError(f"{error}, see {folder / 'cases.log'}") from None
    if tests == 0 or errors:
        raise BenchError(f"{errors} of {tests} cocotb tests ended in an error, see {folder / 'cases.log'}")
    if not results.is_file():
        raise BenchError("the bench wrote no results")
    return tally(results.read_text().splitlines())


def main():
    folder = workdir()
    unknown = reset_test(folder)
    failures, cases = cocotb_cases(folder)
    for name, case in cases.items():
        verdict = "passed" if not case["failed"] else "failed: " + "; ".join(case["failed"])
        print(f"# {name}: {case['checks']} checks {verdict}")
        for note in case["notes"]:
            print(f"#   {note}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
