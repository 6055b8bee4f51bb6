# Cross-coupled output pair froze the detector at ff

## 1. Failure

A weak cross-coupled inverter pair between each true and complementary output trimmed the static error at tt, but at ff the net charge stayed at -3.8 fC for every phase error from -1 ns to +1 ns, and the detector drew 0.65 mW. At tt one operating point also needed gmin and source stepping, which the run script counts as a failure.

## 2. Cause

At ff and -40 C the pair was strong enough to hold its state against the pass gate, so the outputs stopped following the precharged stage and the buffers fought the latch on every edge. The pair also made the DC solution bistable.

## 3. Fix

The pair was removed. The skew between the true and complementary outputs is now cancelled by the opposite buffer order in the up and dn channels (see the note on static phase error from true and complement skew).
