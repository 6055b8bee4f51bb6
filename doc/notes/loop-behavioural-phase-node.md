# Behavioural ring: no operating point

The first run of the all-behavioural loop stopped at the operating point with a singular matrix at the ring's phase node. The stand-in integrates its frequency as a current into a capacitor, which leaves that node with no DC path, and at the operating point the current was already the full frequency.

The integrator now takes no current at time zero and has a 1e15 Ohm leak, a time constant of 1000 s. The operating point then converges, and the loop locked with every block behavioural at tt (step 448 ps, 28 ps after cycle 40).
