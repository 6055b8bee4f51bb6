# Crossings on the drawn ring

## 1. Runs

`make crossings` runs the bands, pfdcp, hold and divider benches at ss and -40 C, at ff, 105 C and 1.71 V, and at tt with the passives high and low, outside sign-off, on the extracted detector, pump and ring with the other blocks on their schematics. The bands, pfdcp and hold runs come from `make crossings CROSSING_CORES=3` on commit 7af0621. The divider runs of that make stopped on a fault of the bench (section 3) and come from `make crossings CROSSING_CORES=4 BLOCK_BENCHES=divider` on commit 30dc77d, whose ring, detector and pump are those of commit 7af0621. Three crossings miss, each listed in signoff/pending.

## 2. Failures

### 2.1 Bands bench at ff, 105 C and 1.71 V

The bench stopped with "band04_top after 3 runs: ring still starting at 1.360 V". The top run starts a band from en at the control window's slow end, where the drawn ring has no full-swing cycle at any corner (doc/notes/vco-start-slow-end.md). At the corners such a run stops at once and is reported as no start, while here band 4 kept growing slowly through the bench's three runs, so the bench could not decide and stopped, as a check that cannot decide must. The crossing gives no bands figures.

### 2.2 Bands bench at tt with the passives high

The bench stopped with "band00_fast: ring stopped at 0.280 V (0 mV amplitude)". The pump's window reaches 0.280 V here, 40 mV below its fast end at tt, and band 0 started from en there does not run. At ff, 105 C and 1.71 V the replica loop was found to leave regulation near the window's bottom and the ring's tails to enter triode (doc/notes/vco-crossing-bottom-start.md); the same cause was not checked here. A ring that stops at the fast end holds the loop there, because the detector's up pulses keep vctrl low, until the lock timeout repeats the search from the hold voltage (doc/datasheet.md section 3).

### 2.3 Detector sign at ss and -40 C

The pfdcp bench gave one wrong-sign case of its 14. At a +19 ns error, 1 ns short of the 20 ns reference period, the mean pump current was +8.4 uA, where the other errors give -0.48 to -14.0 uA in proportion. At the other three crossings the +19 ns case gives -18.2 to -24.1 uA. The detector behaves as one whose reset is still active when the next edge arrives, so its linear range at this crossing ends between 15 and 19 ns. The delay of the reset path was not measured. The run of commit 32035ea, before the detector's enable gates were added, gave no wrong-sign case here.

## 3. Divider bench

The first divider runs of the make on commit 7af0621 stopped at every crossing with the target frequencies 9 to 22 % off after two runs. The bench's default mode counts the target and the extremes in one run, and the loop that set up the extremes' count runs reused the variable of the tuned band, so the target cases ran in band 0. Sign-off runs the target (`--target`) and the limits (`--limits`) as two benches, so it never met the fault. The loop variable was renamed, and tests now run every mode on stand-in runs (tests/test_divider.py). The later runs count every case exactly, and the table gives their figures.

| Figure | ss, -40 C | ff, 105 C, 1.71 V | tt, passives high | tt, passives low |
|---|---|---|---|---|
| Fast end of the control window (V) | 0.280 | 0.360 | 0.280 | 0.360 |
| Worst target frequency error (%) | 0.305 | 0.934 | 0.770 | 0.693 |
| Band 15 at the hold voltage (MHz) | 331.3 | 460.8 | 366.4 | 498.8 |
| Ring's fastest point in the window (MHz) | 1983.3 | 2794.8 | 2776.8 | 2642.7 |
| Highest rate counted exactly (MHz) | at least 2353.5 | at least 3315.5 | at least 3291.9 | at least 3138.6 |
| Margin (%, divider_margin at the corners) | at least 18.66 | at least 18.63 | at least 18.55 | at least 18.77 |
| Count errors of 36 | 0 | 0 | 0 | 0 |
