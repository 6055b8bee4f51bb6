# ==============================================================================
# kit.py   Corner headers, ngspice runs, ring fixture and band search
# ==============================================================================
"""Inside sign-off the header and cell netlist come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Outside it, a development run writes the same model calls
for a named corner and includes the cell files itself: the extracted netlist
of every drawn cell, as sign-off does, and the circuits/ file of the rest."""

import concurrent.futures
import contextlib
import dataclasses
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time
import tomllib

import numpy as np

from waveform import MeasurementError, frequency_after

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


# Sign-off runs up to eight benches at once and most benches start several
# runs at once, so every ngspice run takes one of a machine-wide set of slots,
# one a core. On this machine a deck took 45 s of CPU time with eight copies
# at once and 53 s with sixteen.
SLOT_FOLDER = pathlib.Path(tempfile.gettempdir()) / "whexa-ngspice-slots"
SLOT_POLL_S = 0.2


@contextlib.contextmanager
def core_slot(count=None, folder=None):
    """Hold one of count machine-wide slots (a lock file each) while the block runs,
    waiting while every slot is held."""
    count = count or os.cpu_count() or 1
    folder = pathlib.Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    first = os.getpid() % count
    while True:
        for index in [(first + k) % count for k in range(count)]:
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


def run(deck, bench, name, timeout_s=None):
    """Run one deck in batch mode and return its log. A failed run raises."""
    folder = workdir(bench)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with core_slot():
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or failures(log):
        raise SimulationError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


# Decks that one call of run_all runs at once. Each ngspice run keeps one
# thread; a bench's independent runs share RUN_JOBS processes, so that its wall
# time shrinks where sign-off leaves cores idle (its faults run on two jobs).
# The model bench sweeps the pump beside its band scan, so it runs one more.
RUN_JOBS = 4


def run_all(decks, bench, jobs=RUN_JOBS):
    """Run independent decks, {name: deck}, at most jobs at once, and return
    their logs by name. Any failed run raises once every run has ended."""
    if not decks:
        raise SimulationError("no decks to run")
    if not (isinstance(jobs, int) and jobs > 0):
        raise SimulationError(f"a run needs a positive whole count of jobs, not {jobs!r}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(decks))) as pool:
        futures = {name: pool.submit(run, deck, bench, name) for name, deck in decks.items()}
    failed = [future.exception() for future in futures.values() if future.exception()]
    if failed:
        raise failed[0]
    return {name: future.result() for name, future in futures.items()}


def split(items, parts):
    """items in at most parts runs of consecutive items, as equal as can be."""
    if not (isinstance(parts, int) and parts > 0):
        raise SimulationError(f"items split into {parts!r} parts")
    items = list(items)
    parts = min(parts, len(items))
    bounds = [index * len(items) // parts for index in range(parts + 1)]
    return [items[bounds[index]:bounds[index + 1]] for index in range(parts)]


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


# ==============================================================================
# ring fixture
# ==============================================================================
F_REF      = 50e6
BANDS      = 16
RING_CELLS = ["bias", "vco", "cml2cmos", "prescaler"]
RING_LOADS = ["sky130_fd_sc_hd__clkbuf_4"]
RING_NODES = ["ring_p", "ring_n", "ring_n1p", "ring_n1n", "ring_n2p", "ring_n2n"]
EN_RISE_S  = 0.2e-9
EN_EDGE_S  = 100e-12

# Every band's frequency at the hold voltage is taken over the same window
# after en's rise, past most of the ring's settling after its start, so that
# benches that stand for the search count the same bands.
SCAN_SETTLE_S   = 24e-9
SCAN_STOP_S     = 44e-9
SCAN_CYCLES     = 4
SCAN_MAX_STEP_S = 16e-12     # 50 points a cycle at 1.25 GHz


def ring_fixture(vdd, band=0, enable="edge", cells=None):
    """Deck lines of the bias cell, ring and converter with the loads of the top.

    vctrl and the analysis are the bench's own. The band bits are sources
    vband0 to vband3, which a control block may alter. With enable "edge" the
    ring starts from en's rise at EN_RISE_S, as the sequencer starts it, and
    with "high" en is held for an operating point. cells replaces the
    include lines of the cells, for stand-ins.
    """
    if enable not in ("edge", "high"):
        raise SimulationError(f"the ring's enable is an edge or held high, not {enable!r}")
    if not (isinstance(band, int) and 0 <= band < BANDS):
        raise SimulationError(f"band {band!r} is not one of 0 to {BANDS - 1}")
    if enable == "edge":
        en = f"pwl(0 0 {EN_RISE_S:.3e} 0 {EN_RISE_S + EN_EDGE_S:.3e} {vdd:g})"
    else:
        en = f"dc {vdd:g}"
    bits = "\n".join(f"vband{bit}  d_band{bit}  0  dc {vdd * ((band >> bit) & 1):g}\n"
                     f"rband{bit}  d_band{bit}  band{bit}  1k" for bit in range(4))
    return f"""{netlist(RING_CELLS) if cells is None else cells}
{std_cells(RING_LOADS)}

* ------------------------------------------------------------------ ring supplies
vsup   vdd   0  dc {vdd:g}
vload  vload 0  dc {vdd:g}

* ------------------------------------------------------------------ ring enables
* bias_en is high at the operating point, so the bias is up before en rises.
vbias  d_bias_en  0  dc {vdd:g}
rbias  d_bias_en  bias_en  1k
ven    d_en  0  {en}
ren    d_en  en  1k

* ------------------------------------------------------------------ band and modes
{bits}
vbyp   bypass  0  dc 0
vref   d_ref   0  dc 0
rref   d_ref   ref  50

* ------------------------------------------------------------------ ring and converter
xbias  vdd 0 bias_en ib_cp ib_vco ib_buf  bias
xvco   vdd 0 vctrl band3 band2 band1 band0 en ib_vco {" ".join(RING_NODES)}  vco
xbuf   vdd 0 ring_p ring_n ib_buf en bypass ref clk_div clk_out  cml2cmos

* ------------------------------------------------------------------ loads as in the top
xlcp   ib_cp ib_cp vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vmc    mc  0  dc 0
xdiv   vload 0 clk_div mc en div_out  prescaler
cwdiv  clk_div 0 10f
xo1    clk_out 0 0 vload vload o1  sky130_fd_sc_hd__clkbuf_4
xo2    clk_out 0 0 vload vload o2  sky130_fd_sc_hd__clkbuf_4
xo3    clk_out 0 0 vload vload o3  sky130_fd_sc_hd__clkbuf_4
xo4    clk_out 0 0 vload vload o4  sky130_fd_sc_hd__clkbuf_4
cwout  clk_out 0 100f"""


@dataclasses.dataclass
class RingRun:
    """One transient of the ring fixture in a band at a fixed vctrl, whose
    frequency is taken over whole cycles of clk_div from settle after en."""
    name: str
    band: int
    vctrl: float
    stop: float = SCAN_STOP_S
    settle: float = SCAN_SETTLE_S
    cycles: int = SCAN_CYCLES


def ring_run_lines(run, vdd, max_step=SCAN_MAX_STEP_S):
    """Control lines of run on the fixture, whose vctrl source is named
    vctrl. clk_div goes to run.name.txt, so the deck sets wr_singlescale."""
    bits = "\n".join(f"alter vband{bit} dc = {vdd * ((run.band >> bit) & 1):g}" for bit in range(4))
    return f"""{bits}
alter vctrl dc = {run.vctrl:.6f}
tran 1p {EN_RISE_S + run.stop:.6e} 0 {max_step:g}
wrdata {run.name}.txt v(clk_div)"""


def ring_run_frequency(run, folder, vdd):
    """Frequency of run from its clk_div file in folder."""
    try:
        data = np.loadtxt(pathlib.Path(folder) / f"{run.name}.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{run.name}: unreadable waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise SimulationError(f"{run.name}: unexpected waveform shape {data.shape}")

    # ngspice repeats the time point at each source breakpoint
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    try:
        return frequency_after(data[keep, 0], data[keep, 1], vdd / 2, EN_RISE_S + run.settle,
                               run.cycles)
    except MeasurementError as error:
        raise SimulationError(f"{run.name}: {error}") from None


# ==============================================================================
# band search
# ==============================================================================
def search_package():
    """WINDOW_CYCLES and COUNT_TARGET of the logic's package.

    The model package is put ahead of benches/ for the import, because the
    model bench's file would otherwise hide it.
    """
    sys.path.insert(0, str(ROOT))
    try:
        from model import coldstart
        values = coldstart.constants()
    except (ImportError, ValueError) as error:
        raise SimulationError(f"cannot read the search's constants: {error}") from None
    finally:
        sys.path.remove(str(ROOT))
    return values["WINDOW_CYCLES"], values["COUNT_TARGET"]


def search_counts(frequencies, n, window, f_ref=F_REF):
    """fb edges that each band gives in one search window at the hold voltage.

    A window of whole reference cycles holds either of the two whole numbers
    around window f / (N fref), depending on where fb's edges fall in it. The
    likelier one, the nearest, is taken.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SimulationError("band frequencies must be positive numbers")
    if not (isinstance(n, int) and n > 0 and isinstance(window, int) and window > 0):
        raise SimulationError(f"N = {n!r} and a window of {window!r} cycles must be positive integers")
    return np.rint(window * frequencies / (n * f_ref)).astype(int)


def searched_bands(count, target, bands=BANDS):
    """Band that the logic's search keeps, and the other band of its last comparison.

    count is a list of counts, one a band, or a function that gives a band's
    count, which is then asked only for the bands that the logic counts. The
    rule is that of whexa_ctrl (datasheet section 3.3). The search decides one
    bit a step from the middle band and keeps a trial bit while the count is
    above target, so it ends on the slowest band that counts above target and
    its slower neighbour. Of the two it keeps the count nearer target, and
    the faster band (the lower number) on a tie. If no band counts above
    target, bands 1 and 0 are compared. If every band does, the slowest band
    is kept and the other band is None.
    """
    if not callable(count):
        counts = np.asarray(count)
        if counts.ndim != 1 or counts.size != bands or not np.issubdtype(counts.dtype, np.integer) \
                or np.any(counts < 0):
            raise SimulationError(f"search counts must be {bands} whole numbers, one a band")
        count = counts.__getitem__
    if not (isinstance(bands, int) and bands >= 2 and bands & (bands - 1) == 0):
        raise SimulationError(f"{bands!r} bands is not a power of two")
    if not (isinstance(target, int) and target > 0):
        raise SimulationError(f"count target {target!r} is not a positive integer")
    seen = {}

    def counted(band):
        if band not in seen:
            value = count(band)
            if not (isinstance(value, (int, np.integer)) and value >= 0):
                raise SimulationError(f"band {band} gives the count {value!r}")
            seen[band] = int(value)
        return seen[band]

    # successive approximation, most significant bit first
    bits = bands.bit_length() - 1
    search, band = 0, 1 << (bits - 1)
    for bit in range(bits - 1, 0, -1):
        if counted(band) > target:
            search = band
        band = search | (1 << (bit - 1))

    # last trial and its neighbour
    if counted(band) > target:
        if band == bands - 1:
            return band, None
        other = band + 1
    else:
        other = search
    nearer = abs(counted(other) - target), abs(counted(band) - target)
    if nearer[0] < nearer[1] or (nearer[0] == nearer[1] and other < band):
        return other, band
    return band, other


def search_band(frequency, n, f_ref=F_REF):
    """Band that the logic's search keeps for N, and the other band of its
    last comparison, from each band's frequency at the hold voltage.

    frequency is a list of frequencies, one a band, or a function that gives
    a band's frequency, which is then measured only for the bands that the
    logic counts.
    """
    window, target = search_package()
    if callable(frequency):
        return searched_bands(lambda band: int(search_counts([frequency(band)], n, window, f_ref)[0]),
                              target)
    frequencies = np.asarray(frequency, dtype=float)
    if frequencies.shape != (BANDS,):
        raise SimulationError(f"a band scan must give {BANDS} frequencies")
    return searched_bands(search_counts(frequencies, n, window, f_ref), target)
