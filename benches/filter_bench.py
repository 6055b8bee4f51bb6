#!/usr/bin/env python3
# ==============================================================================
# filter_bench.py   Loop filter's R, C1 and C2 at one corner
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

BENCH = "filter"


def values(bench=BENCH):
    """R at DC, and C1 and C2 at 1 kHz with the other node grounded, in Ohm and F."""
    deck = f"""Loop filter values
.include {kit.header(bench)}
{kit.netlist(["lpf"])}
xr     a  b  0  lpf
va     a  0  dc 1
vb     b  0  dc 0
xc1    0  c  0  lpf
vc     c  0  dc 0 ac 1
xc2    d  0  0  lpf
vd     d  0  dc 0 ac 1
.control
set num_threads=1
op
let r_ohm = -1 / i(va)
print r_ohm
ac lin 1 1k 1k
let c1_f = -imag(i(vc)) / (2 * pi * 1e3)
let c2_f = -imag(i(vd)) / (2 * pi * 1e3)
print c1_f c2_f
.endc
.end
"""
    log = kit.run(deck, bench, "filter")
    figures = [kit.measure(log, name) for name in ("r_ohm", "c1_f", "c2_f")]
    if not all(math.isfinite(value) and value > 0 for value in figures):
        raise kit.SimulationError(f"filter values {figures} are not all positive")
    return figures


def main():
    r, c1, c2 = values()
    print(f"r_kohm = {r / 1e3:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}")
    print(f"c2_pf = {c2 * 1e12:.4g}")


if __name__ == "__main__":
    main()
