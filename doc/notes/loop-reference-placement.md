# Loop bench: step below 450 ps

The first transistor runs measured 442.5 ps (tt) and 445.4 ps (ff) at the first compared edge, against the 450 ps floor of lock_step, although the bench placed the reference 500 ps ahead of the fb edge of a pump-off run.

The pump-off run had its reference edges at another phase, and with the pump off the detector still switches the steering transistors beside vctrl. That was taken as the cause first, so the bench now repeats the pump-off run once with the reference edges where the step run will put them. It did not close the gap (448.5 ps). The remaining 51.5 ps was the reference's own rise: the bench placed the start of the source's 100 ps ramp, not its crossing at vdd/2. The pump-off run now also gives the crossing's lag behind the source edge, and the source edge is placed earlier by that lag. The sign-off corners then measured 499.4 to 500.2 ps.
