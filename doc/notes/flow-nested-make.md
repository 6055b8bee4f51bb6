# Flow: corner Liberty not found under make test

## 1. Failure

In the sign-off run of `.ci/run` on commit 3c262f2 the bench flow routed whexa_ctrl with no violation, then exited with 1 and printed neither slack: "config.mk gives no SLOW_LIB_FILES" and the same for FAST_LIB_FILES. The same bench had printed both figures in `signoff sim`, run from a shell.

## 2. Cause

The script reads each corner's Liberty from ORFS's print-NAME target and took the last line of its output. Under `make test`, the flow's make runs below an outer make, so it prints its "Entering directory" and "Leaving directory" lines, and the last line was the latter.

## 3. Fix

The script calls make with --no-print-directory and takes the one line that starts with the name, failing on none or several. A test feeds it the output of a nested make. The bench was run again through `signoff sim` with MAKELEVEL=1 and MAKEFLAGS=w, as under an outer make.
