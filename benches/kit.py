# ==============================================================================
# kit.py   Corner headers and ngspice runs for Whexa benches
# ==============================================================================
"""Inside sign-off the header and cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it, a development run writes the same model calls
for a named corner and includes the cell files itself: the extracted netlist
of every drawn cell, as sign-off does, and the circuits/ file of the rest."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# ------------------------------------------------------------------ corners
# name: (process, vdd, temp, res and cap)
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss": ("ss", 1.71, 105, "high"),
    "ff": ("ff", 1.89, -40, "low"),
}

# Crossings of the specification's ranges, run by `make crossings` outside sign-off
CROSSINGS = {
    "ss_cold":    ("ss", 1.71, -40, "high"),
    "ff_hot":     ("ff", 1.71, 105, "low"),
    "tt_rc_high": ("tt", 1.80, 27, "high"),
    "tt_rc_low":  ("tt", 1.80, 27, "low"),
}
CORNERS.update(CROSSINGS)

LEAVES = ["bias", "pfd", "cp", "lpf", "phasewin", "vco", "cml2cmos", "prescaler", "counters"]
PARENTS = ["whexa"]


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner name, supply and temperature of this run."""
    name = os.environ.get("SIGNOFF_CORNER", os.environ.get("WHEXA_CORNER", "tt"))
    if "SIGNOFF_VDD" in os.environ:
        return name, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name}")
    _, vdd, temp, _ = CORNERS[name]
    return name, vdd, float(temp)


def workdir(bench):
    """Run folder: sign-off's own, or build/dev/BENCH/CORNER for a development run."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev" / bench / corner()[0]))
    path.mkdir(parents=True, exist_ok=True)
    return path


def header(bench):
    """Path of the model header for this run's corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        return pathlib.Path(os.environ["SIGNOFF_HEADER"])
    name, vdd, temp = corner()
    process, _, _, rescap = CORNERS[name]
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = MODELS / "continuous"
    passives = "typical" if rescap == "nom" else rescap
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{rescap}.spice",
              f".include {continuous}/parameters_cap_{rescap}.spice"]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {MODELS}/rescap/res_{passives}__cap_{passives}__lin.spice",
              f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    path = workdir(bench) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ cell netlists
def drawn():
    """{cell: extracted netlist} of the drawn cells, from the [[cell]] entries
    of the sign-off configuration."""
    config = ROOT / "signoff" / "whexa.toml"
    try:
        with config.open("rb") as handle:
            entries = tomllib.load(handle).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"cannot read the drawn cells from {config}: {error}") from None
    cells = {}
    for entry in entries:
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("extracted"), str):
            raise SimulationError(f"a [[cell]] entry of {config} lacks its name or extracted path")
        cells[entry["name"].lower()] = ROOT / entry["extracted"]
    return cells


def source(cell):
    """Netlist of one cell in a development run: extracted if drawn, else its schematic.

    A drawn cell whose extracted netlist is missing raises rather than fall
    back to the schematic, which would give figures of a circuit that is
    not the one signed off."""
    path = drawn().get(cell.lower())
    if path is None:
        return ROOT / "circuits" / f"{cell}.spice"
    if not path.is_file():
        raise SimulationError(f"{cell} is drawn, but {path} is missing (make layout)")
    return path


def netlist(cells, parents=()):
    """.include lines for the leaf cells and then the parents.

    Inside sign-off the cells come from its netlist. A cell that the
    configuration does not list (a bench fixture of the drawn detector and
    pump, such as the bias cell) is taken from its schematic."""
    lines = []
    if os.environ.get("SIGNOFF_NETLIST"):
        path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        lines.append(f".include {path}")
        listed = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text().lower(), re.M))
        lines += [f".include {ROOT / 'circuits' / (cell + '.spice')}" for cell in cells
                  if cell.lower() not in listed]
    else:
        lines += [f".include {source(cell)}" for cell in cells]
    lines += [f".include {ROOT / 'circuits' / (parent + '.spice')}" for parent in parents]
    return "\n".join(lines)


def inner(cell, path):
    """Probe name of a net inside cell: x1.n in the schematic, x1_n once extracted flat."""
    source_path = os.environ.get("SIGNOFF_NETLIST") or source(cell)
    text = pathlib.Path(source_path).read_text().lower()
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S)
    if body is None:
        raise SimulationError(f"no subcircuit {cell} in {source_path}")
    flat = path.replace(".", "_")
    if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", body.group(0)):
        return flat
    instance = path.split(".")[0]
    if re.search(rf"^{re.escape(instance)}\s", body.group(0), re.M):
        return path
    raise SimulationError(f"net {path} of {cell} is in neither its schematic nor its extracted form")


def failures(log):
    """Lines of an ngspice log that void the run."""
    # Convergence aids that fail on the way print warnings; only errors count.
    return [line for line in log.splitlines()
            if not line.lstrip().lower().startswith("warning")
            and any(word in line.lower() for word in ("error", " failed", "aborted", "too small"))]


def run(deck, bench, name, timeout_s=None):
    """Run one deck in batch mode and return its log. A failed run raises."""
    folder = workdir(bench)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or failures(log):
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def stop_at(signal, level, rise, after=None):
    """Deck lines that end a transient at the rise-th rising crossing of level
    by signal, counted from time after if given.

    ngspice's autostop ends the run once every .meas of the deck is complete,
    and the waveform up to there is the same as in the full run. A crossing
    that never comes fails the .meas, and so the run.
    """
    if not (isinstance(rise, int) and rise > 0):
        raise SimulationError(f"a stop needs a positive whole count of edges, not {rise!r}")
    delay = "" if after is None else f" td={after:.6e}"
    return f".meas tran stop_edge when {signal}={level:g} rise={rise}{delay}\n.options autostop"


def std_cells(names):
    """Subcircuits of the kit's standard cells that benches use as loads."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"{name} is not in {library}")
        found.append(match.group(0))
    return "\n".join(found)


# ------------------------------------------------------------------ hold voltage
def measure(log, name):
    """Value of the last 'name = number' line of an ngspice log; a missing one raises."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise SimulationError(f"ngspice printed no {name}")
    return float(found[-1])


def hold_voltage(bench, vdd):
    """Voltage that the pump's hold path drives onto vctrl at this corner.

    The band search runs at this voltage, so every bench that stands for the
    search takes its operating point from here. The detector is idle and the
    pump off, as during the chip's hold.
    """
    deck = f"""Whexa hold voltage
.include {header(bench)}
{netlist(["bias", "cp"])}
vsup   vdd   0  dc {vdd:g}
vbias  bias_en 0 dc {vdd:g}
vhold  hold  0  dc {vdd:g}
ven    en    0  dc 0
vup    up    0  dc 0
vupb   up_b  0  dc {vdd:g}
vdn    dn    0  dc 0
vdnb   dn_b  0  dc {vdd:g}
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xcp    vdd 0 dn dn_b up up_b vctrl vc1 ib_cp en hold  cp
rvco   vdd ib_vco  10k
rbuf   vdd ib_buf  10k
.control
set num_threads=1
op
print v(vctrl) v(vc1)
let hold_v = v(vctrl)
let hold_vc1 = v(vc1)
print hold_v hold_vc1
.endc
.end
"""
    log = run(deck, bench, "hold_voltage")
    volts = measure(log, "hold_v")
    if not 0.1 < volts < vdd - 0.1 or abs(measure(log, "hold_vc1") - volts) > 0.01:
        raise SimulationError(f"hold path gives {volts:.3f} V on vctrl, not a hold voltage")
    return volts
