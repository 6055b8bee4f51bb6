# Behavioural loop: the step is not 0.5 ns

With every block behavioural, the first compared edge gave a step of 448 ps where the bench meant to place the reference 500 ps ahead of the measured fb edge. The bridges of the stand-in divider were suspected first, since they put each event on the next analog time point. The transistor loop then showed the same shortfall (442 to 449 ps), and the cause was in the bench: it placed the start of the reference source's 100 ps ramp, whose crossing at vdd/2 comes about 50 ps later.

The bench now measures the lag of the reference's crossing behind its source edge in the pump-off run and places the source edge earlier by that much (doc/notes/loop-reference-placement.md). The behavioural loop then gave 501.2 ps, and the three sign-off corners 499.4 to 500.2 ps.
