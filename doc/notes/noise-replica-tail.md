# Jitter at ss: replica tail noise on vbn

## 1. Failure

The development run of benches/noise.py at ss (1.71 V, 105 C, band 2, vctrl 0.7811 V, 1.000 GHz, N = 20, schematic) estimated 24.2 ps rms from 10 kHz to 25 MHz against the specification's 15 ps. The loop was taken as measured in the same run: Kvco 2.02 GHz/V, Icp 17.67 uA, R 5.307 kOhm, C1 785.4 pF and C2 7.04 pF. The sources gave the following shares, each an estimate from .noise and the simulated sensitivities.

| Source | Jitter (ps rms) |
|---|---|
| Replica-bias amplifier and replica (vbn) | 21.2 |
| Ring devices | 11.0 |
| Filter resistor | 3.6 |
| Charge pump | 1.7 |
| Reference, assumed -150 dBc/Hz | 0.2 |
| Divider and detector, assumed 0.5 ps an edge pair | 0.2 |

## 2. Cause

The replica loop sets vbn so that the replica half cell's output equals vctrl, and vbn drives the tails of all three stages at once. A ring frequency moves 3.14 GHz per volt of vbn, so vbn noise is frequency noise with no averaging over the stages. At 1 MHz vbn carried 32.6 nV/rtHz, of which the replica tail xrt (6/0.5 um) gave 30.0 nV/rtHz as flicker. The amplifier's mirror (xa3, xa4, 2/1 um) gave 6 to 7 nV/rtHz each and the replica loads 5 nV/rtHz each. The replica is a quarter of a stage, so its devices have twice the flicker voltage of the stage's own.

## 3. Fix

The fix belongs to the oscillator and is not made here. Two changes were tried in a copy of circuits/vco.spice in the run folder only, with band, vctrl and the loop above held. These runs were made while the detector still held both pump switches on for 551 ps at zero error (now 292 ps), so their pump share is 2.4 ps and their totals are about 0.1 ps high.

| Change | vbn at 1 MHz (nV/rtHz) | Replica (ps) | Ring (ps) | Total (ps) |
|---|---|---|---|---|
| As built (vctrl 0.7812 V) | 32.6 | 21.2 | 11.0 | 24.3 |
| Replica full size (m=4 on xrin, xrt, xrd, xrc), mirror xa3 and xa4 at 8/4 um | 16.8 | 10.8 | 10.9 | 16.0 |
| As above, with xtail at 48/1 um and xrt at 12/1 um m=4 | 11.5 | 9.0 | 10.8 | 14.7 |

The second change moved the ring to 1047 MHz at the same vctrl and raised its swing from 0.47 to 0.60 V, so its bands, Kvco and lock point must be measured again before its figure counts. Even then the ring's own devices leave little room under 15 ps.
