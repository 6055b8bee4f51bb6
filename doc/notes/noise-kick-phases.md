# Ring ISF: kicks bunched at a few phases

## 1. Failure

The first ISF run at ss (band 5, vctrl 0.624 V, 1002 MHz) spaced its 32 kicks 3.618 ns apart, meaning to spread them over the cycle by the golden fraction. The measured phases fell in eight groups of four, each spanning about 0.1 rad. A second run at band 2, vctrl 0.781 V took the period from a 40 ns pilot run and placed kick j at 4j cycles plus a bit-reversed share of a cycle, but its phases still fell in groups, with a gap of 0.6 rad.

## 2. Cause

With a period of 0.998 ns the golden spacing was 3.626 cycles, and eight kicks add 29.008 cycles, so every eighth kick returned to nearly the same phase. In the second run the bank plates were still settling, and the ring's period over the kicks was 0.4 % shorter than over the pilot's window. The error grows by 0.016 cycle a kick and folded the scattered shares onto each other.

## 3. Fix

A plain run of the whole length, with no kick source, now follows the pilot. Each kick is placed on that run's own rises, four cycles after the previous one plus its bit-reversed share of the cycle it falls in. At band 2, vctrl 0.781 V the 32 phases then lay at most 0.039 cycle apart, and the six-harmonic fit left a residual of 0.3 % of the ISF's rms. The extra run adds about 30 s of CPU time.
