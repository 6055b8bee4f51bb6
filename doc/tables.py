#!/usr/bin/env python3
# ==============================================================================
# tables.py   Result tables from one sign-off run
# ==============================================================================
import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
BEGIN   = "<!-- tables: {name} -->"
END     = "<!-- end of tables: {name} -->"


# Where each bench's figures come from
SOURCES = {
    "bands":          "bands bench, extracted ring and pump",
    "loop":           "loop bench, extracted detector, pump and ring",
    "model":          "phase-domain model, parameters from extracted blocks",
    "pfdcp":          "pfdcp bench, extracted detector and pump",
    "spur":           "spur bench, extracted detector, pump and ring",
    "divider":        "divider bench, extracted ring",
    "divider_limits": "divider bench, extracted ring and pump",
    "sequence":       "sequence bench, extracted pump and ring",
    "hold":           "hold bench, extracted pump",
    "standby":        "standby bench, extracted blocks",
    "phasewin":       "phase window bench, schematic",
    "logic":          "RTL in Icarus",
    "flow":           "routed logic",
    "vco":            "vco bench, extracted ring",
}


class TableError(RuntimeError):
    pass


# ==============================================================================
# inputs
# ==============================================================================
def read_values(path):
    """{row: {where: (value, text)}} of a run's spec/values.csv, the text as written there."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"no values from the run: {error}") from None
    values = {}
    for number, line in enumerate(lines, start=2):
        try:
            row, where, text, unit = line["row"], line["where"], line["value"], line["unit"]
        except KeyError as error:
            raise TableError(f"{path}: no column {error}") from None
        if None in (row, where, text) or not row or not where:
            raise TableError(f"{path}, line {number}: incomplete")
        try:
            value = float(text) if text.strip() else None
        except ValueError:
            raise TableError(f"{path}, line {number}: value {text!r} is not a number") from None
        values.setdefault(row, {})[where] = (value, text.strip())
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def read_report(path):
    """Verdict, release flag and {row: status} of a run's report.json."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
        spec = report["checks"]["spec"]["items"]
        return report["verdict"], bool(report["release"]), {item["name"]: item["status"]
                                                             for item in spec}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: unreadable report ({error!r})") from None


def read_rows(*paths):
    """{name: spec entry} of every [[spec]] in the configuration files, in order."""
    rows = {}
    for path in paths:
        try:
            entries = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        for entry in entries:
            rows[entry["name"]] = entry
    return rows


def read_pending(path, name):
    """{row: reason} of the pending rows NAME:spec:ROW."""
    pending = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(rf"{re.escape(name)}:spec:(\S+)\s+(.*)", line)
        if match:
            pending[match.group(1)] = match.group(2)
    return pending


# ==============================================================================
# cells
# ==============================================================================
def number(value):
    return f"{value:g}"


def limit(entry):
    """Limit text of one spec entry."""
    low, high = entry.get("min"), entry.get("max")
    unit = entry.get("unit", "")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise TableError(f"row {entry['name']} has no limit")
    if unit:
        text += f" {unit}"
    if entry.get("stretch"):
        text += ", stretch"
    if entry.get("samples"):
        text += f", {entry['samples']} samples"
    return text


def worst(entry, found):
    """(value, text) of the worst run of a row in found, {where: (value, text)}."""
    values = [pair for pair in found.values() if pair[0] is not None]
    if not values:
        return None, ""
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda pair: min(pair[0] - low, high - pair[0]))
    return max(values) if high is not None else min(values)


def corner_cells(entry, found):
    """Figure at each corner; a row with samples gives its worst sample at the typical corner."""
    if entry.get("samples"):
        samples = {where: pair for where, pair in found.items() if "sample" in where}
        return [worst(entry, samples)[1], "", ""]
    return [found[corner][1] if corner in found else "" for corner in CORNERS]


def status(name, statuses, pending):
    state = statuses.get(name)
    if state is None:
        raise TableError(f"row {name} is not in the run's report")
    if state == "pass":
        return "met"
    if name in pending and pending[name].startswith("out of reach"):
        return "out of reach"
    if name in pending:
        return "pending"
    return f"not met ({state})"


def table(rows, names, values, statuses, pending):
    """Markdown table of the rows names, in their order."""
    lines = ["| Row | Limit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|"]
    for name in names:
        if name not in rows:
            raise TableError(f"row {name} is in no configuration")
        entry = rows[name]
        cells = corner_cells(entry, values.get(name, {}))
        label = f"{name}, {entry.get('about', '')}".rstrip(", ")
        bench = entry.get("figure", "").split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {name} comes from bench {bench!r}, which has no source")
        lines.append(f"| {label} | {limit(entry)} | {' | '.join(cells)} | {SOURCES[bench]} | "
                     f"{status(name, statuses, pending)} |")
    return "\n".join(lines)


def replace(text, name, body):
    """text with the block between the markers of name replaced by body."""
    begin, end = BEGIN.format(name=name), END.format(name=name)
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"the document needs exactly one block of tables '{name}'")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


# ==============================================================================
# bench times
# ==============================================================================
def bench_times(spec):
    """Markdown table of every bench run in a spec folder, SPEC/BENCH/WHERE.

    The wall time runs from the command's script to the last line of its log,
    and the CPU time is the bench's own cpu_s where it prints one.
    """
    rows = []
    for folder in sorted(path for path in pathlib.Path(spec).glob("*/*") if path.is_dir()):
        script, log = folder / "command.log.cmd", folder / "command.log"
        if not (script.exists() and log.exists()):
            raise TableError(f"{folder} has no command log")
        minutes = (log.stat().st_mtime - script.stat().st_mtime) / 60
        if minutes < 0:
            raise TableError(f"{folder}: its log is older than its script")
        cpu = re.findall(r"^cpu_s = ([0-9.]+)$", log.read_text(), re.M)
        rows.append((folder.parent.name, folder.name, f"{minutes:.1f}", cpu[-1] if cpu else "not printed"))
    if not rows:
        raise TableError(f"no bench runs in {spec}")
    lines = ["| Bench | Run | Wall (min) | CPU (s) |", "|---|---|---|---|"]
    lines += [f"| {bench} | {where} | {wall} | {cpu} |" for bench, where, wall, cpu in rows]
    return "\n".join(lines)


# ==============================================================================
# main
# ==============================================================================
def tables(run, configurations, pending_path):
    """{block name: markdown} of every configuration's rows from one run folder."""
    blocks = {}
    for name, paths in configurations.items():
        folder = pathlib.Path(run) / name
        values = read_values(folder / "spec" / "values.csv")
        verdict, release, statuses = read_report(folder / "report.json")
        rows = read_rows(*paths)
        pending = read_pending(pending_path, name)
        names = [row for row in rows if row in statuses]
        missing = [row for row in rows if row not in statuses]
        if missing:
            raise TableError(f"{name}: rows {', '.join(missing)} are not in the run's report")
        heading = f"`signoff run{' --release' if release else ''}` of {name} ended SIGNOFF {verdict}."
        blocks[name] = heading + "\n\n" + table(rows, names, values, statuses, pending)
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rewrite the result tables from a sign-off run.")
    parser.add_argument("--run", default="build/signoff", help="folder of the run's reports")
    parser.add_argument("--document", default="README.md")
    parser.add_argument("--times", metavar="DOCUMENT",
                        help="also write the synthesiser's bench times into this document")
    arguments = parser.parse_args(argv)

    configurations = {
        "whexa": [ROOT / "signoff/whexa.limits.toml", ROOT / "signoff/whexa.toml"],
        "pfdcp": [ROOT / "signoff/pfdcp.limits.toml", ROOT / "signoff/pfdcp.toml"],
        "vco":   [ROOT / "signoff/vco.limits.toml", ROOT / "signoff/vco.toml"],
    }
    try:
        blocks = tables(arguments.run, configurations, ROOT / "signoff/pending")
        document = pathlib.Path(arguments.document)
        text = document.read_text()
        for name, body in blocks.items():
            text = replace(text, name, body)
        if arguments.times:
            times = pathlib.Path(arguments.times)
            timed = replace(times.read_text(), "times",
                            bench_times(pathlib.Path(arguments.run) / "whexa" / "spec"))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    document.write_text(text)
    if arguments.times:
        times.write_text(timed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
