# Pump on-time deck: title read as a failure

## 1. Failure

The deck that measures how long both pump switches conduct ran to its end, but the bench stopped with "ngspice failed".

## 2. Cause

kit.run() voids a run whose log holds a line containing "error" that is not a warning. The deck's title, "pump on-time at zero error", is echoed in the log as the circuit's name.

## 3. Fix

The title now reads "pump on-time with equal phases". Deck titles in the noise bench avoid the words that kit.failures() looks for.
