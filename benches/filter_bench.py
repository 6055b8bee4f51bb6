#!/usr/bin/env python3
# ==============================================================================
# filter_bench.py   Loop filter's R, C1 and C2 at one corner
# ==============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

BENCH = "filter"


def main():
    # DC current through R with vc1 grounded, and the capacitance of each node at 1 kHz
    # with the other node shorted to ground by a 0 V source.
    deck = f"""Loop filter values
.include {kit.header(BENCH)}
{kit.netlist(['lpf'])}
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
let r_kohm = -1 / i(va) / 1e3
print r_kohm
ac lin 1 1k 1k
let c1_pf = -imag(i(vc)) / (2 * pi * 1e3) * 1e12
let c2_pf = -imag(i(vd)) / (2 * pi * 1e3) * 1e12
print c1_pf c2_pf
.endc
.end
"""
    log = kit.run(deck, BENCH, "filter")
    for name in ("r_kohm", "c1_pf", "c2_pf"):
        print(f"{name} = {kit.measure(log, name):.4g}")


if __name__ == "__main__":
    main()
