# Detector: reset one-shot above the buffer threshold at every crossing

## 1. Failure

In `make crossings` on the extracted detector and pump (development run on the working tree on top of commit 32035ea), the pfdcp bench gave a one-shot margin (buffer threshold less the one-shot's peak) of -928 mV at ss and -40 C, -891 mV at ff, 105 C and 1.71 V, and -982 mV at tt with the passives high and with them low. The pfd_one_shot row asks for at least 0 mV. Every other row of the bench was met at every crossing, and the detector and pump kept working (no wrong-sign case, gain departure at most 19.4 %, static error at most 52.4 ps).

## 2. Cause

The cause is the one found at every corner. The detector's voltage divider sets both the one-shot's height and the level a whole pulse reaches, and the divider that detector_gain needs at ff lets the one-shot rise close to the supply (doc/notes/pfdcp-one-shot-attempts.md, doc/notes/pfdcp-ff-gain-attempts.md).

## 3. Fix

None. The crossings add no case beyond the corners' (-930 to -995 mV), and the row stands in the sign-off pending list as pfd_one_shot.
