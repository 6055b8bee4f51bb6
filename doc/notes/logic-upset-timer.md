# Logic: sequencer stuck after a state register upset

## 1. Failure

The logic bench sets the state register to each of its eight codes 80 cycles into HOLD and checks that the run still ends locked or in FAILED. With the first lock timeout, eight of the sixteen runs did not end within the bench's bound of 4086 cycles. Set to BIAS, SEARCH, NEIGHBOUR or TRACK, the sequencer stayed in that state whether fb ran or not.

## 2. Cause

Each state ended when the shared timer equalled the state's length. The timer stood at 81, past the end of every state but HOLD, and it counts up to 127 and stops there, so the equality never held again. In TRACK no window ended, so the lock timeout, which counts windows, never fired either.

## 3. Fix

BIAS, HOLD, the search steps and the lock windows now end once the timer has reached their length. In normal operation the timer is cleared on entering each state and at the end of each step or window, so every time is unchanged, and the nine lock runs still agree with model/coldstart.py. All sixteen upset runs now end, the longest 4024 cycles after the upset.
