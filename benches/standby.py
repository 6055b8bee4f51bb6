#!/usr/bin/env python3
# ==============================================================================
# standby.py   Supply current of every block in power-down
# ==============================================================================
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit    # noqa: E402
import phase  # noqa: E402

BENCH = "standby"
TOP   = kit.ROOT / "circuits" / "whexa.spice"

# ------------------------------------------------------------------ timing
# The run starts from the DC operating point, so nodes that no clock refreshes
# sit where leakage leaves them after a long stop, and ref_clk keeps running
# because it clocks the control logic in power-down too.
F_REF      = 50e6
PERIOD     = 1 / F_REF
EDGE       = 100e-12
CYCLES     = 8           # reference cycles simulated after the operating point
AVERAGED   = 4           # last whole cycles averaged
MAX_STEP   = 100e-12

# ------------------------------------------------------------------ power-down inputs
# The levels whexa_ctrl drives in its off state, with the register reset
# values for the divide ratio (P = 5, S = 0) and band 0.
CONTROLS = {"bias_en": 0, "en": 0, "pump_en": 0, "hold": 0, "div_rst": 1, "bypass": 0,
            "band3": 0, "band2": 0, "band1": 0, "band0": 0,
            "p2": 1, "p1": 0, "p0": 1, "s2": 0, "s1": 0, "s0": 0}

LOADS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"]


class MeasurementError(ValueError):
    pass


# ==============================================================================
# measure
# ==============================================================================
def mean_currents(t, currents, start, stop):
    """Mean of each current over start to stop by the trapezoidal rule, and their sum."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must be a rising 1-D array of two or more points")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record")
    if not currents:
        raise MeasurementError("no currents given")
    inside = (t > start) & (t < stop)
    means = {}
    for name, amps in currents.items():
        amps = np.asarray(amps, dtype=float)
        if amps.shape != t.shape or not np.all(np.isfinite(amps)):
            raise MeasurementError(f"{name} does not match the time axis or is not finite")
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, amps)], amps[inside],
                                 [np.interp(stop, t, amps)]))
        means[name] = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))
    return means, sum(means.values())


# ==============================================================================
# deck
# ==============================================================================
def top_body(text):
    """Lines of the whexa subcircuit with each block's vdd on its own net.

    Returns the lines and the blocks in their order. A block without a vdd
    port (the filter) keeps its line as it is."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+whexa\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise kit.SimulationError(f"no subcircuit whexa in {TOP}")
    lines, blocks = [], []
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        if tokens[0].lower().startswith("x") and "vdd" in tokens[1:-1]:
            block = tokens[-1]
            if block in blocks:
                raise kit.SimulationError(f"{block} is placed twice in {TOP}")
            blocks.append(block)
            tokens = [tokens[0]] + [f"vdd_{block}" if node == "vdd" else node
                                    for node in tokens[1:-1]] + [block]
        lines.append(" ".join(tokens))
    return lines, blocks


def deck(vdd, lines, blocks):
    controls = "\n".join(f"v{name:<8} d_{name:<8} 0  dc {vdd if level else 0:g}\n"
                         f"r{name:<8} d_{name:<8} {name:<8} 1k" for name, level in CONTROLS.items())
    supplies = "\n".join(f"vi_{block:<10} vdd  vdd_{block}  dc 0" for block in blocks)
    outputs = "\n".join(f"xout{k}  clk_out 0 0 vload vload out{k} sky130_fd_sc_hd__clkbuf_4"
                        for k in range(1, 5))
    stop = CYCLES * PERIOD
    currents = " ".join(f"i(vi_{block})" for block in blocks)
    return f"""Whexa supply current in power-down
.include {kit.header(BENCH)}
{kit.netlist(kit.LEAVES)}
{kit.std_cells(LOADS)}

* ------------------------------------------------------------------ supply and controls
vsup     vdd    0  dc {vdd:g}
vvss     vss    0  dc 0
vload    vload  0  dc {vdd:g}
{supplies}
{controls}

* ------------------------------------------------------------------ reference
vref     d_ref  0  pulse(0 {vdd:g} {PERIOD / 2:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})
rref     d_ref  ref_clk  50

* ------------------------------------------------------------------ synthesiser
{chr(10).join(lines)}

* ------------------------------------------------------------------ loads
{outputs}
cwout  clk_out 0 100f
xlogic fb_clk  0 0 0 vload vload fbq sky130_fd_sc_hd__dfxtp_1
xwinff ref_clk phase_wide 0 0 vload vload pwq sky130_fd_sc_hd__dfxtp_1

.options method=trap
.control
set num_threads=1
tran 10p {stop:.6e} 0 {MAX_STEP:g}
wrdata standby_currents.txt {currents}
.endc
.end
"""


# ==============================================================================
# main
# ==============================================================================
def main():
    name, vdd, temp = kit.corner()
    try:
        lines, blocks = top_body(TOP.read_text())
        missing = set(kit.LEAVES) - set(blocks) - {"lpf"}
        if missing:
            raise kit.SimulationError(f"blocks without a supply in the top: {sorted(missing)}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        kit.run(deck(vdd, lines, blocks), BENCH, "standby")
        cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        t, waves = phase.read_wrdata(kit.workdir(BENCH) / "standby_currents.txt",
                                     [f"i(vi_{block})" for block in blocks])
        stop = CYCLES * PERIOD
        means, total = mean_currents(t, waves, stop - AVERAGED * PERIOD, stop)
    except (MeasurementError, kit.SimulationError, ValueError, OSError) as failure:
        print(f"standby: {failure}", file=sys.stderr)
        return 1
    for block in blocks:
        print(f"{block}_ua = {means[f'i(vi_{block})'] * 1e6:.4f}")
    print(f"total_ua = {total * 1e6:.4f}")
    print(f"cpu_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
