# PFD dead zone from a suppressed one-shot

## 1. Failure

With the modified inverter sized to keep the reset one-shot below the phase buffer's threshold (series pull-up PMOS of 0.42 um, divider NMOS of 0.42/0.5 um), the detector had a dead zone far wider than the 10 ps that the gain row needs. In the detector-alone run at tt, node x peaked at 0.22 V for a 100 ps lead, so neither output moved. With a 1.0 um pull-up and a 1.0 um divider, x reached 1.15 V at zero error and a 100 ps lead still gave only a 0.16 V runt on up.

## 2. Cause

The leading channel's pulse is only the phase error longer than the one-shot. If the one-shot is held below the threshold, the leading pulse must first make up the same shortfall, and every error smaller than that shortfall is lost. Holding the one-shot just below the threshold over corners would need a margin of a few picoseconds, which the divider cannot hold.

## 3. Fix

The divider was weakened (0.42/2.0 um) and the series pull-up widened to 2.0 um, so the modified inverter still lowers and slows the one-shot but lets it cross the buffer threshold. Both pump switches now turn fully on at zero error for about 400 ps, and the gain holds within 3 % of its mean from 10 ps to 1 ns at every corner.
