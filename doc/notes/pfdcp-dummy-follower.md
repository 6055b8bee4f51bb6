# Static error at the top of the control window

## 1. Failure

After the skew fix, the static error was under 6 ps in the middle of the window but rose to 38 ps at 1.39 V (tt) and 50 ps at 1.31 V (ss). With ideal complementary drive the pump alone lost about 70 ps of up charge at 1.39 V.

## 2. Cause

The follower that holds the dummy node at vctrl could not rise above about 1.3 V, because its PMOS diode load left the input transistor in the linear region. The source therefore saw a different drain voltage on the dummy side than on the vctrl side, and its cascode node shifted at every switch transition.

## 3. Fix

The follower's load is now a low-threshold PMOS (4/0.35 um) and its input pair is 16 um wide. The dummy node now follows vctrl within 2 mV at 1.39 V. The follower still cannot go below about 0.45 V, so the bottom of the window keeps some error.
