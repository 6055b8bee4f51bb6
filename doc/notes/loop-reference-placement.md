# Loop bench: step below 450 ps

The first transistor runs measured 442.5 ps (tt) and 445.4 ps (ff) at the first compared edge, although the reference was placed 500 ps ahead of the fb edge of a pump-off run. That run had its reference edges at a different phase. With the pump off, the detector still switches the steering transistors, and their feedthrough on vctrl depends on how long up and dn stay high, so the two runs' rings drifted apart by about 55 ps before the step.

The bench now repeats the pump-off run with the reference edges where the step run will put them, twice, and places the step from the last one.
