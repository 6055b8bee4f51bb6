# Prescaler: too little margin over the ring's fastest point

## 1. Failure

The ring reaches 5.05 GHz at ff in band 0 at the fast end of the pump's control window (0.28 V). The divider bench counted only up to the search's extremes at the hold voltage (2.89 GHz at ff), so nothing judged whether the divider still counts where a loop that miscounts would drive the ring. A divider that counts too many cycles there slows fb, and the loop then pushes the ring faster still.

The new sweep of the divider bench drives the converter with two sine waves at the ring's levels at that point (1.238 V middle, 0.355 V amplitude at ff) and raises the rate every fb period. In development runs of the sweep alone at ff, in steps of 0.5 % from 5.2 GHz, on the working tree with the prescaler as it stood, P = 5, S = 4 counted exactly up to 5477 MHz and P = 4, S = 0 up to 5471 MHz, a margin of 8.4 % over the ring. Above that, a run with 3 % steps showed the prescaler dividing by 6 after each divide by 4 at P = 5, S = 4.

## 2. Cause

clk_div comes from the converter's last inverter (4/2 um), which also drives the prescaler's twelve clocked gates (16.5 um in all) and 10 fF of route. At 5 GHz that load held clk_div between 0 and 1.60 V on a 1.89 V supply, with a duty cycle of 0.45 at vdd/2. The clocked PMOS devices were then never fully off, and the flip-flops' first stages, which charge through three PMOS in series while the clock is low, ran out of time. The same run with the 10 fF route load removed gave 1.86 V of swing.

The table gives the changes that were tried in runs with steps of 0.5 % from 5.2 GHz, except where it says otherwise.

| Change | Limit, P = 5, S = 4 (MHz) | Limit, P = 4, S = 0 (MHz) |
|---|---|---|
| none | 5477 | 5471 |
| mcb inverter 1.5/1.0 um and counters' mc driver 2.0/1.0 um | 5477 | 5469 |
| clocked devices narrowed by a quarter to a third | 5450 | 5468 |
| unskewed clock buffer (1.5/0.75 and 5.0/2.5 um), 2 % steps counted on clk_div | 5075 | 5165 |
| skewed clock buffer (3.0/0.5 and 5.0/2.5 um) | 5645 | 5661 |

Widening the first stages' PMOS stack and the q2 inverter, or their NMOS pull-downs, gave no gain in runs with steps of 2 and 3 %.

## 3. Fix

The prescaler now clocks its flip-flops from a two-inverter buffer, so clk_div sees 3.7 um of gate in place of 16.5 um. The buffer's first inverter is skewed (3.0/0.7 um, first drawn at 3.0/0.5 um, section 4) so that the internal clock's low phase is the longer, which is the phase that the first stages need. The vctrl window is not clamped, because a clamp would load the filter at the lock point.

The same prescaler gave miscounts at 5428 MHz with steps of 5 % per fb period, and the unchanged one at 5437 MHz with steps of 3 %, rates that steps of 0.5 % counted exactly. The bench therefore sweeps in steps of 1 %. With the buffer's first inverter at 3.0/0.5 um, the bench's sweep at ff counted exactly up to 5603 MHz over a ring at 5052 MHz, a margin of 10.9 %, and 16.6 % at tt (development runs of `signoff sim`). The figures at every corner are given in doc/divider.md.

## 4. Hot fast crossing

With a first inverter of 3.0/0.5 um, the sweep at the ff_hot crossing (ff, 1.71 V, 105 C) counted exactly up to 3889 MHz over a ring at 3541 MHz, a margin of 9.8 % (development run of `benches/divider.py --window`). There clk_div kept its full swing and no edge of the sine drive was lost, so the flip-flops themselves set the limit, as they do at tt (3673 MHz, where the unbuffered prescaler counted exactly up to 4275 MHz in a run with steps of 2 % counted on clk_div). The skew that lengthens the low phase shortens the high phase, in which the second and third stages evaluate.

The table gives the first inverters that were tried, each with the second at 5.0/2.5 um. The 3.0/0.5 um row at ff comes from a development run of `signoff sim` and the 2.0/0.75 um row from runs of the bench's sweep alone, with the ring's levels and fastest point taken from the runs of the first row. Every other figure comes from a development run of `benches/divider.py --window`, on the working tree for 3.0/0.5 um and on a copy of it with only that device changed for the others.

| First inverter (um) | Margin at ff (%) | Margin at ff, 105 C, 1.71 V (%) |
|---|---|---|
| 3.0/0.5 | 10.92 | 9.82 |
| 3.0/0.6 | 10.87 | at least 18.96 |
| 3.0/0.7 | 10.87 | at least 18.96 |
| 2.0/0.75 | 8.8 | at least 18.6 |

Widening the NMOS from 0.5 to 0.6 um already lets both pairs count every period to the top of the sweep at ff_hot, and neither 0.6 nor 0.7 um moved the limit at ff by more than 2 MHz. The 2.0/0.75 um inverter, which also has the narrower PMOS, is the only size tried that lost margin at ff. The first inverter is now 3.0/0.7 um, the less skewed of the two sizes that clear both.
