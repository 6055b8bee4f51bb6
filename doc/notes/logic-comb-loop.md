# Logic: reset test hung in Icarus

## 1. Failure

After the band output was made to follow the search's next band, the reset test never finished. Icarus 13 ran at full load without advancing simulated time, and benches/logic.py waited on it.

## 2. Cause

The next band was computed in the always_comb block that also makes the search decision (need_probe and the kept band), and it read state_next. The next-state block reads need_probe. Each block first assigns defaults and then the final values, so every pass put an event on the other block's inputs, and the two blocks re-triggered each other within one time step. yosys saw no loop, since the final values do not depend on each other.

## 3. Fix

The next band is computed in a block of its own, which reads state_next and feeds nothing that state_next reads. A comment at that block records the hazard. The reset test and the cocotb cases run to their end again, and yosys still infers no latch.
