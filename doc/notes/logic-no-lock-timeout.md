# Logic: a loop that never locked was never reported

## 1. Failure

With fb stopped or held off frequency once the pump was enabled, whexa_ctrl stayed in TRACK with locked, lol and cal_fail all low for as long as it ran. Software could not tell such a loop from one that was still settling.

## 2. Cause

A loss of lock can only follow a declared lock, and TRACK had no limit on its length. The ring can also run off the top of the control window, past the speed at which the divider counts exactly, and the loop then pushes it faster still, so this is not only a bench case.

## 3. Fix

TRACK now ends after 32 windows (20.48 us) without lock, which is more than twice the longest time that the model's cold start spends there. The sequencer then returns to HOLD, so vctrl is held again before the band is searched again, and counts the try. The third timeout in a row enters a new state, FAILED, in which the ring is stopped with the bias kept, and STATUS.lock_fail is set. CTRL.restart, a change of N or a new enable leaves FAILED. Each of these, and a lock, clears the count. The logic bench has cases with fb stopped in TRACK, fb 5 % fast and 5 % slow for good, and a loop that cannot pull in, and each ends in FAILED after three tries of exactly 1024 cycles in TRACK.
