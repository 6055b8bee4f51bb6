# Behavioural divider: the step is not 0.5 ns

With every block behavioural, the first compared edge gave a step of 448 ps where the bench placed the reference 500 ps ahead of the measured fb edge. The XSPICE bridges of the stand-in divider put each event on the next analog time point, so the fb edge moves by up to a time step in each bridge when the reference's breakpoints change the time points. The two passes of the bench differ only in their reference edges, so they place fb differently.

This is a property of the stand-ins, not of the bench, and no fix was made to them. The transistor divider has no bridges, and its step is checked by the row lock_step.
