#!/usr/bin/env python3
# ==============================================================================
# run.py   OpenROAD flow of whexa_ctrl and its corner timing
# ==============================================================================
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "whexa_ctrl.sdc"
DESIGN = "whexa_ctrl"
PLATFORM = "sky130hd"
CORES = 3

# Gray bus into ref_clk, one path per bit
GRAY_BITS = 8

# corner: Liberty list in config.mk, extraction rules, path delay
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "max", "max"),
    "fast": ("FAST_LIB_FILES", "min", "min"),
}

PADDING = """\
# conb_1 beside some cells breaks npc.2 in the GDS
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
"""

# Port budgets follow the tree, so the SDC is read again once it is built.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(WHEXA_SDC)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""

TIMING = """\
read_liberty $::env(WHEXA_LIB)
read_db $::env(WHEXA_ODB)

# parasitics of the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WHEXA_RULES)
write_spef $::env(WHEXA_SPEF)

# constraints, then the parasitics again so that the SDC's loads are timed
set ::clock_tree_built 1
source $::env(WHEXA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef $::env(WHEXA_SPEF)

puts "== checks"
check_setup -verbose
puts "== end checks"

puts "== paths"
report_checks -path_delay $::env(WHEXA_DELAY) -group_path_count 10 -endpoint_path_count 1 \\
    -fields {slew cap input_pin} -digits 4
puts "== end paths"

puts "== worst"
report_worst_slack -$::env(WHEXA_DELAY) -digits 4
puts "== end worst"

puts "== gray"
report_checks -path_delay max -to [get_pins {gray_meta[*]*/D}] -group_path_count 100 \\
    -endpoint_path_count 1 -digits 4
puts "== end gray"
"""


class FlowError(RuntimeError):
    pass


def workdir():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / "flow"))
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


# ==============================================================================
# Report parsing
# ==============================================================================
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def section(text, name):
    """Lines between '== NAME' and '== end NAME'. A missing or repeated section raises."""
    starts = [m.end() for m in re.finditer(rf"^== {name}\s*$", text, re.M)]
    ends = [m.start() for m in re.finditer(rf"^== end {name}\s*$", text, re.M)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FlowError(f"report section '{name}' is missing or repeated")
    return text[starts[0]:ends[0]]


def path_slacks(text):
    """Slack of each path in a report_checks listing, in ns.

    Every 'Startpoint:' must end in exactly one slack line, whose MET or
    VIOLATED agrees with its sign.
    """
    starts = len(re.findall(r"^Startpoint: ", text, re.M))
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        found = SLACK.match(line)
        if not found:
            raise FlowError(f"slack line not understood: {line.strip()!r}")
        value = float(found.group(1))
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} is marked {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError("the report lists no path")
    if starts != len(slacks):
        raise FlowError(f"the report has {starts} start points and {len(slacks)} slacks")
    return slacks


def worst_slack(text):
    """Worst path slack of the 'paths' section, checked against the 'worst' section."""
    worst = min(path_slacks(section(text, "paths")))
    found = re.findall(r"^worst slack (?:max|min) (-?\d+\.\d+)\s*$", section(text, "worst"), re.M)
    if len(found) != 1:
        raise FlowError("report_worst_slack printed no single figure")
    if abs(float(found[0]) - worst) > 1e-3:
        raise FlowError(f"worst path slack {worst} differs from report_worst_slack {found[0]}")
    return worst


def gray_bound(text):
    """Worst slack of the Gray bus against its max_delay. Each bit must be timed by it."""
    body = section(text, "gray")
    slacks = path_slacks(body)
    bounded = len(re.findall(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+max_delay\s*$", body, re.M))
    if len(slacks) != GRAY_BITS or bounded != GRAY_BITS:
        raise FlowError(f"{len(slacks)} Gray paths of {GRAY_BITS}, {bounded} under max_delay")
    return min(slacks)


def route_violations(metrics, drc_report):
    """Violations after the last detailed-routing pass, from the metrics and the DRC report.

    Both must be present and agree.
    """
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError("routing metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"routing metrics give {count!r} violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise FlowError(f"routing metrics give {count} violations, the DRC report lists {listed}")
    return count


# ==============================================================================
# Flow
# ==============================================================================
def make(folder, *targets, log=None):
    command = [tool("make"), "--no-print-directory",
               "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "FLOW_VARIANT=base",
               f"NUM_CORES={CORES}", *targets]
    environment = dict(os.environ, WHEXA_SDC=str(SDC))
    for step in ("DETAIL_PLACE", "REPAIR_TIMING_POST_PLACE", "CTS", "GLOBAL_ROUTE"):
        environment[f"PRE_{step}_TCL"] = str(folder / "padding.tcl")
    environment["POST_CTS_TCL"] = str(folder / "post_cts.tcl")
    run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    if log:
        (folder / log).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} ended with code {run.returncode}, see {folder / (log or '')}")
    return run.stdout


def printed(text, name):
    """Value of name in the output of ORFS's print-NAME target.

    Under an outer make the output also holds its directory lines, so the one
    line that starts with the name is taken.
    """
    lines = [line for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(lines) != 1:
        raise FlowError(f"config.mk gives {len(lines)} lines for {name}")
    return lines[0].split(":", 1)[1].split()


def setting(folder, name):
    value = printed(make(folder, f"print-{name}"), name)
    if len(value) != 1 or not pathlib.Path(value[0]).is_file():
        raise FlowError(f"{name} is not one readable file: {value}")
    return value[0]


def flow(folder):
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    (folder / "padding.tcl").write_text(PADDING)
    (folder / "post_cts.tcl").write_text(POST_CTS)
    make(folder, "finish", log="flow.log")
    base = pathlib.Path(PLATFORM) / DESIGN / "base"
    return folder / "results" / base, folder / "reports" / base, folder / "logs" / base


def timing(folder, results, corner):
    variable, rules, delay = CORNERS[corner]
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane"
    environment = dict(os.environ,
                       WHEXA_LIB=setting(folder, variable),
                       WHEXA_ODB=str(results / "6_final.odb"),
                       WHEXA_RULES=str(kit / f"rules.openrcx.sky130A.{rules}.calibre"),
                       WHEXA_SPEF=str(folder / f"{corner}.spef"),
                       WHEXA_SDC=str(SDC),
                       WHEXA_DELAY=delay)
    script = folder / "timing.tcl"
    script.write_text(TIMING)
    run = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-threads", str(CORES),
                          "-exit", str(script)], cwd=folder, env=environment,
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"timing_{corner}.log").write_text(text)
    if run.returncode != 0:
        raise FlowError(f"timing at {corner} ended with code {run.returncode}")
    return text


def main():
    folder = workdir()
    tool("openroad")
    results, reports, logs = flow(folder)
    figures, errors = {}, []

    for corner, name in (("slow", "setup_slack_ns"), ("fast", "hold_slack_ns")):
        try:
            text = timing(folder, results, corner)
            figures[name] = worst_slack(text)
            print(f"# Gray bus bound at {corner}: worst slack {gray_bound(text):.4f} ns")
        except FlowError as error:
            errors.append(f"{name}: {error}")

    try:
        figures["route_violations"] = route_violations(
            (logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())
    except (OSError, FlowError) as error:
        errors.append(f"route_violations: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for error in errors:
        print(f"flow: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
