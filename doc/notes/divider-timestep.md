# Divider bench: timestep too small at 1 GHz

The power run of the divider bench (1 GHz, P = 4, S = 4, typical corner) aborted at 129 ns with "Timestep too small", with a step of 2.5e-23 s. Raising gmin, adding a shunt resistance on every node or changing the trapezoidal damping (xmu) did not help, and moving the clock source's delay by 7 ps only moved the abort by 7 ps. A reltol of 1e-4 let the run finish, at the cost of 60 % more time points.

The abort falls on a falling edge of the clock pulse source, and merging close breakpoints removes it. The step is therefore being cut to reach a breakpoint that lies within rounding distance of another, and the circuit is not at fault.

The bench sets `.options minbreak=1e-13`, so breakpoints closer than 0.1 ps are merged, and the run completes.
