#!/usr/bin/env python3
# ==============================================================================
# vco.py   Fastest point of the drawn ring
# ==============================================================================
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bands   # noqa: E402
import kit     # noqa: E402
import pfdcp   # noqa: E402
from waveform import MeasurementError, check_waveform, rising_edges  # noqa: E402

BENCH = "vco"

# ------------------------------------------------------------------ run (s)
EN_RISE_S       = kit.EN_RISE_S
SETTLE_S        = 20e-9      # en to the first measured edge, doubled while the ring settles
CYCLES          = 20         # whole cycles measured at clk_div
STEPS_PER_CYCLE = 50
GUESS_HZ        = 6e9        # sizes the first run's step; a faster ring is rerun
SLOWEST_HZ      = 0.5e9      # sizes the longest run, which ends at its last edge
ATTEMPTS        = 3
SWEEP_STEP      = 0.04       # pump sweep for the control window (V)

# ==============================================================================
# measures
# ==============================================================================
class Unsettled(MeasurementError):
    pass


def clock_frequency(time, ring, clock, vdd, start):
    """Frequency of whole cycles of the converter's output from start on.

    The clock's rising edges after start are counted, and the ring's
    differential output must show the same count over the same span. A
    converter that drops or adds edges raises, as does one period half as
    long again as another, or a period that drifts by more than the bands
    bench allows, which is how a ring still settling from its start shows.
    """
    time, clock = check_waveform(time, clock)
    time, ring = check_waveform(time, ring)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:g} s is outside the record")
    edges = bands.swing_edges(time, clock, 0.1 * vdd, 0.9 * vdd)
    edges = edges[edges >= start]
    if edges.size < CYCLES + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole cycles at clk_div, {CYCLES} needed")
    edges = edges[:CYCLES + 1]
    periods = np.diff(edges)
    if periods.max() > 1.5 * periods.min():
        raise Unsettled(f"clk_div periods from {periods.min() * 1e12:.0f} to "
                        f"{periods.max() * 1e12:.0f} ps, so the converter missed edges")
    change = bands.drift(edges)
    if abs(change) > bands.DRIFT_LIMIT:
        raise Unsettled(f"period drifts {100 * change:.1f} % over the measured cycles")
    turns = rising_edges(time, ring, 0.0)
    turns = turns[(turns >= edges[0]) & (turns <= edges[-1])]
    if abs(turns.size - edges.size) > 1:
        raise MeasurementError(f"{edges.size} clk_div edges for {turns.size} ring cycles")
    return CYCLES / (edges[-1] - edges[0])


# ==============================================================================
# runs
# ==============================================================================
def deck(band, vctrl, step, stop, settle, vdd, name, header):
    """The bands bench's ring, converter and loads at one fixed vctrl, ended
    at the converter's edge after the last measured cycle."""
    end = kit.stop_at("v(clk_div)", vdd / 2, CYCLES + 2, after=EN_RISE_S + settle)
    return bands.deck(band, [(vctrl, 0.0, 0.0, stop)], step, vdd, name, header, ending=end)


def ring_frequency(band, vctrl, vdd, header, name, hz=GUESS_HZ, slowest=SLOWEST_HZ):
    """Frequency of one band at a fixed vctrl, started from en's rise. hz
    sizes the step and slowest the longest run. A run whose step gives
    fewer than STEPS_PER_CYCLE a cycle is repeated, and one still settling
    is repeated with twice the wait."""
    settle = SETTLE_S
    problem = None
    for _ in range(ATTEMPTS):
        step = 1 / (STEPS_PER_CYCLE * hz)
        stop = EN_RISE_S + settle + (CYCLES + 3) / slowest
        kit.run(deck(band, vctrl, step, stop, settle, vdd, name, header), BENCH, name)
        time, waves = bands.read_waves(kit.workdir(BENCH) / f"{name}.txt")
        try:
            measured = clock_frequency(time, waves["v(ring_p)"] - waves["v(ring_n)"], waves["v(clk_div)"],
                                       vdd, EN_RISE_S + settle)
        except Unsettled as error:
            settle *= 2
            problem = error
            continue
        if measured * STEPS_PER_CYCLE * step <= 1 + 1e-6:
            return measured
        hz = 1.05 * measured
        problem = f"{1 / (measured * step):.0f} steps a cycle"
    raise MeasurementError(f"{name} after {ATTEMPTS} runs: {problem}")


# ==============================================================================
# main
# ==============================================================================
def measure(factor):
    """Figures of the run at this corner, in the order printed."""
    corner, vdd, temp = kit.corner()
    print(f"# corner {corner}: vdd {vdd:g} V, temp {temp:g} C")
    sweep, source, sink = pfdcp.pump_currents(vdd, bench=BENCH, step=SWEEP_STEP)
    low, high, _ = pfdcp.control_window(sweep, source, sink)
    figures = [("window_low_v", f"{low:.3f}"), ("window_high_v", f"{high:.3f}")]
    header = kit.header(BENCH)

    # On the bare schematic clk_div gave too few edges in band 0 at the
    # window's fast end, so a factor run compares the hold points alone.
    if not factor:
        fastest = ring_frequency(0, low, vdd, header, "band00_low")
        figures.append(("highest_mhz", f"{fastest / 1e6:.1f}"))
    else:
        hold = kit.hold_voltage(BENCH, vdd)
        figures.append(("hold_v", f"{hold:.4f}"))
        for band, guess, slowest in ((0, GUESS_HZ, SLOWEST_HZ), (15, 1e9, 0.15e9)):
            hz = ring_frequency(band, hold, vdd, header, f"band{band:02d}_hold", guess, slowest)
            figures.append((f"band{band:02d}_hold_mhz", f"{hz / 1e6:.1f}"))
    figures.append(("cpu_s", f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="fastest point of the ring in the pump's window")
    parser.add_argument("--factor", action="store_true",
                        help="bands 0 and 15 at the hold voltage in place of the fast end, "
                             "outside sign-off")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.factor)
    except (MeasurementError, kit.SimulationError, pfdcp.MeasurementError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
