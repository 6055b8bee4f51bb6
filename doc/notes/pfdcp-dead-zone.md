# PFD dead zone from a suppressed one-shot

## 1. Failure

With the modified inverter sized to keep the reset one-shot below the phase buffer's threshold (series pull-up PMOS of 0.42 um, divider NMOS of 0.42/0.5 um), the detector had a dead zone far wider than the 10 ps that the gain row needs. In the detector-alone run at tt, node x peaked at 0.22 V for a 100 ps lead, so neither output moved. With a 1.0 um pull-up and a 1.0 um divider, x reached 1.15 V at zero error and a 100 ps lead still gave only a 0.16 V runt on up.

## 2. Cause

The leading channel's pulse is only the phase error longer than the one-shot. If the one-shot is held below the threshold, the leading pulse must first make up the same shortfall, and every error smaller than that shortfall is lost. Holding the one-shot just below the threshold over corners would need a margin of a few picoseconds, which the divider cannot hold.

The width lost by a held one-shot was measured with the dead-zone deck (benches/deadzone.py, `make dead-zone`). It runs the bias cell, the extracted detector and pump and the filter, wired as in the top level, with vctrl held at the middle of the pump's control window (0.885, 0.860 and 0.915 V at tt, ss and ff) and the pump's current read in series with it. ref and fb are held low, so both q_b stay high and the reset never fires. Node x of one channel, the input of the buffer that follows the modified inverter, is brought out of a copy of the extracted detector as a port and driven from a PWL source through 50 Ohm. The source overpowers the modified inverter's 0.42 um NMOS, which holds x low while the detector is idle, and x reached 1.79 V of 1.80 V in a probe of the same deck at tt. From x on, the buffer, the phase buffer and their wiring into the pump are the drawn ones.

Each pulse is a rising ramp and a falling ramp of 75 ps (60 ps from 10 to 90 %, like the kit's gate edges), and its width is the time between their midpoints. A pulse narrower than 75 ps is therefore the runt that such an edge makes, of height vdd times width over 75 ps and of the same area as a full-swing pulse. A second set with 5 ps ramps drives every width at full swing. The charge into vctrl is integrated over a 40 ns window around each pulse, less the mean charge of two windows of the same length without a pulse, since a wide pulse leaves a tail of current that decays over about 8 ns. A pulse moves charge when it gives, in its channel's own direction, at least Icp times 2 ps (1 % of the charge of a 200 ps pulse at the full pump current). The dead zone is the width from which every wider pulse moves charge, interpolated linearly between the widths tried, so it is known to within 25 ps.

The table gives the charge per pulse with kit edges, for up (out of vctrl through the sink) and dn (into vctrl through the source), in fC (development run of `make dead-zone` on branch issue13-deadzone, extracted detector and pump).

| Width (ps) | tt up | tt dn | ss up | ss dn | ff up | ff dn |
|---|---|---|---|---|---|---|
| 10 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 15 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 20 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 30 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 40 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 50 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 60 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 75 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 100 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.025 |
| 125 | 0.000 | 0.019 | 0.000 | 0.000 | 0.000 | 1.066 |
| 150 | 0.000 | 0.512 | 0.000 | 0.006 | 0.035 | 2.248 |
| 175 | 0.030 | 1.479 | 0.000 | 0.118 | 0.700 | 3.184 |
| 200 | 0.425 | 2.356 | 0.007 | 0.592 | 1.954 | 4.031 |
| 225 | 1.253 | 3.132 | 0.129 | 1.292 | 3.179 | 4.841 |
| 250 | 2.212 | 3.843 | 0.561 | 2.009 | 4.345 | 5.628 |
| 300 | 3.997 | 5.187 | 1.932 | 3.321 | 6.278 | 7.148 |
| 500 | 9.381 | 10.040 | 6.893 | 7.656 | 12.205 | 12.904 |
| 1000 | 20.379 | 21.143 | 16.069 | 16.898 | 25.992 | 26.679 |

The next table gives the threshold and the narrowest width that moves charge with both sets of edges (same run). The two empty windows of every run differed by less than 0.0001 fC.

| Quantity | tt up | tt dn | ss up | ss dn | ff up | ff dn |
|---|---|---|---|---|---|---|
| Threshold (fC) | 0.044 | 0.044 | 0.035 | 0.035 | 0.055 | 0.055 |
| Dead zone, kit edges (ps) | 176 | 126 | 206 | 156 | 151 | 101 |
| Dead zone, fast edges (ps) | 176 | 104 | 205 | 142 | 151 | 77 |

With kit edges no pulse of 100 ps or less moved charge at any corner, and the up channel needed 151 to 206 ps. In the probe at tt, up took about 130 ps to rise from 0 to 1.1 V through the phase buffer's pass gate into the switch gates and their wiring, and a 200 ps pulse at x drew at most 9 uA of the 22 uA sink current. Edges of 5 ps shortened the dn channel's dead zone by 14 to 24 ps and left the up channel's unchanged, so the loss is set by the detector's buffers and the pump's switches rather than by the drive. A one-shot held below the threshold would thus lose every phase error under about 100 to 200 ps, against the 10 ps that detector_gain needs.

The plot below gives the same charges on logarithmic axes (doc/img/dead_zone.png, made by doc/plots/dead_zone.py from the same run).

![Charge per pulse against width](../img/dead_zone.png)

## 3. Fix

The divider was weakened (0.42/2.0 um) and the series pull-up widened to 2.0 um, so the modified inverter still lowers and slows the one-shot but lets it cross the buffer threshold. Both pump switches now turn fully on at zero error for about 400 ps, and the gain holds within 3 % of its mean from 10 ps to 1 ns at every corner.
