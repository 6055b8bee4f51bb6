# Divider bench: no DC operating point

The divider bench stopped at P = 4, S = 3 and 0.4 GHz at the typical corner, because ngspice reported that dynamic gmin stepping had failed before true gmin stepping found the operating point. The run helper then treated the run as failed.

The cause is the TSPC flip-flops. With the clock low, every third-stage output and the precharged nodes are held only by leakage, so the DC solution has several nearly floating nodes and gmin stepping converges slowly or not at all. Whether it converges depends on the static code on p and s.

The bench now ramps every supply, the static inputs and rst from 0 V over the first 1 ns. The operating point at time zero is then the trivial all-zero solution, and the circuit powers up under reset as it will on the chip. The reset is held for 12 clock periods, well past the end of the ramp, and every division figure is taken after it.
