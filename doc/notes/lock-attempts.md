# Lock at every corner: attempts

The row lock (at most 50 ps from cycle 40 on, every corner) was not met at ss until attempt 6. Each attempt below was a full sign-off run of the loop bench on the schematic at tt, ss and ff, and the figure is late_error_ps.

| Attempt | Change | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|
| 1 | first transistor loop, bank plates floating (development runs) | 225.7 | not run | 53.3 |
| 2 | bank plates pulled up (0.42/10 um), reference placed from a pump-off run with the same reference edges, preset from fb cycles 2 to 4, pump off for two cycles | 73.4 | 15.9 | 33.9 |
| 3 | reference placed by its crossing, pump off for five cycles, preset searched on the mean vctrl of fb cycles 5 to 7 | 67.8 | 139.2 | 51.8 |
| 4 | plate pull-ups of 0.42/2 um, preset searched on the preset itself over fb cycles 5 to 7 | 48.0 | 65.3 | 46.0 |
| 5 | preset in the band that the search takes at the hold voltage (band 6 at 0.809 V at tt, band 5 at 0.638 V at ss), Kvco from a 15 mV step, circuits otherwise as in attempt 4 (development runs) | 47.0 | 51.2 | not run |
| 6 | identical input buffers on ref and fb in the detector with its phase buffers paired as the top wires them, the counters' fb driver matched to ref's edges, a hold voltage that fixes the ring's load overdrive, and C1 of 700 pF with R of 4.5 kOhm | 12.2 | 15.7 | 19.2 |

Attempts 1 and 2 at tt and ff, attempt 2 at ss and attempt 5 are development runs of the same bench outside sign-off (benches/loop.py with WHEXA_CORNER set). Attempts 3 and 4 are sign-off runs.

In every run the error crosses zero by cycle 8 and undershoots to -80 to -100 ps, then recovers by well under 1 ps a cycle. Two causes are seen. First, vctrl settles 0.1 to 0.3 mV above its preset once the pump runs, so the loop must also move C1, which it does with the 1.4 us time constant of R C1. The pump-off runs that set the preset do not show this offset, and its source inside the pump has not been found. Second, fitting the recovery to that time constant gives an end value of about -17 ps at tt and -31 ps at ss, a static error larger than the 10 ps that the pump bench measures alone. The next steps are a closed-loop run with no step, to separate the two, and a pump bench case that compares vctrl with the pump enabled and idle against the pump off.

Attempt 5 moved the lock point to where the product locks, with Kvco/N of 104.9 MHz/V at tt and 74.7 MHz/V at ss at that point. Its error still undershot to -58 ps at tt and -54 ps at ss and recovered by about 0.3 ps a cycle, so the static error of the detector and the slow tail of the zero remained the causes.

Attempt 6 was run with `signoff sim signoff/whexa.toml loop` at each corner on the schematic, before the ring's replica bias was made quieter. The detector's static error at the lock point, measured inside the same bench, fell to -2.4, -2.5 and -2.8 ps at tt, ss and ff, and the model of the step agreed with the transistors within 1.8 to 2.9 % of the step. The remaining error from cycle 40 on is the tail of the zero, which the larger C1 shortened.
