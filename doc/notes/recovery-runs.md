# Recovery from a stopped ring

## 1. Runs

`make recovery` (benches/recovery.py) runs the whole synthesiser on transistors in TRACK, with the extracted detector, pump and ring and every other cell from its schematic. The deck is the loop bench's: bias_en and pump_en high, hold and bypass low, P = 4 and S = 4 (N = 20), ref_clk at 50 MHz through 50 ohm, en rising at 1 ns and div_rst falling at 5 ns, with the loop bench's output loads. vctrl and vc1 are preset by `.ic` 0.1 V beyond an end of the pump's own control window (5 % window of the pump's DC sweep in 40 mV steps, as in the bands bench), in band 0 and in band 15, at tt and at ss_cold, ff_hot and tt_rc_high.

A case has returned at the earliest time from which, to the end of the run, vctrl averaged over one reference cycle stays inside the window that the design keeps and clk_div makes full-swing cycles (within 10 % of each rail, at most 20 ns long). It must return within 3 us of en. The run lasts 3.1 us, so that a return at 3 us is seen held. A run also ends once vctrl is 10 mV inside the window and clk_div has made 200 rising edges, through ngspice's autostop, because a running ring costs one to three minutes of CPU time per 100 ns.

Before the clamp the window is the pump's own. With the clamp it is the range that the pump can hold against the clamp, taken where the clamp sinks or sources the whole pump current on a 5 mV sweep with the clamp on vctrl. These limits lie one or two 5 mV steps outside the clamped 5 % window, and a loop pushing against the clamp rests there.

| Corner | Pump window (V) | Presets (V) | Window with the clamp (V) |
|---|---|---|---|
| tt | 0.320 to 1.440 | 0.220, 1.540 | 0.570 to 1.000 |
| ss_cold | 0.280 to 1.400 | 0.180, 1.500 | 0.300 to 0.720 |
| ff_hot | 0.360 to 1.360 | 0.260, 1.460 | 0.760 to 1.175 |
| tt_rc_high | 0.280 to 1.480 | 0.180, 1.580 | 0.580 to 1.010 |

### 1.1 Time step

The runs take at most 200 ps a step and leave the rest to ngspice's truncation-error control. Development runs of 100 ns at tt on the first form of the deck compared this with the loop bench's 20 ps. With the ring stopped (band 0, 1.54 V) vctrl at 100 ns agreed within 0.01 mV, in 651 steps against 5074 and 38 s of CPU time against 111 s. With the ring running (band 0, 0.22 V) the ring ran at 3034.5 against 3070.2 MHz (1.2 % slow), its first fb edge came 8.5 ns later, and vctrl at 100 ns was 0.272 against 0.286 V, in 2880 steps against 5074 and 125 s against 151 s. The recovery times below are therefore expected to hold to a few tens of nanoseconds, against a limit of 3 us.

## 2. Before the clamp

Two cases were started on the circuits of commit f5e6127, without the clamp, with a first form of the bench whose deck held pump_en as a DC level instead of the loop bench's edge at t = 0.

| Case | Preset (V) | Result | Wall, CPU (s) |
|---|---|---|---|
| tt, band 0, slow end | 1.540 | returned at 2.377 us (vctrl 1.372 V and ring 265.3 MHz at the run's end, 2.506 us) | 503, 500 |
| tt_rc_high, band 0, fast end | 0.180 | ended at 0.45 us of simulated time, no verdict | 578, 574 |

At tt from the slow end, vctrl fell under 1.44 V 0.14 us after en, since the stopped ring gave no fb edges and the detector's up output held the sink on. The ring stayed at rest until 1.58 us, when vctrl had fallen to about 1.40 V, where band 0's loop gain reaches one. Its first fb edge came at 1.63 us, and clk_div reached full swing in every cycle from 2.377 us. The case returned with 0.62 us to spare. The case at tt_rc_high ran at about 2 minutes of CPU time per 100 ns and was ended to free its core for the runs with the clamp. A 100 ns development run at tt in band 0 from 0.22 V showed the ring running at once at 3.07 GHz and vctrl rising, so at tt the fast-end preset does not stop band 0.

## 3. With the clamp

The runs with the clamp simulate the circuits of the merge of the clamp (commit a9decc1), with the loop bench's deck. Each case ran alone on one core of a machine shared with other runs (load average 13 to 17 on 8 cores), so its wall time is that of a loaded machine.

The table gives the cases run with the clamp. A case whose run was still going when the work stopped has no record, so no verdict.

| Case | Preset (V) | Result | Wall, CPU (s) |
|---|---|---|---|
| tt, band 0, slow end | 1.540 | not returned: vctrl at 1.056 V and ring at 1018.2 MHz at 3.1 us, above the 1.000 V that the clamp holds | 1850, 1828 |
| tt, band 0, fast end | 0.220 | no verdict: the run was ended at 1.92 us of its 3.1 us, when the work ended | about 2760 wall, CPU not recorded |
| tt_rc_high, band 0, fast end | 0.180 | not returned within 3 us. The ring ran at full swing from 1.052 us, but vctrl averaged over a cycle rose only to 0.551 V by 3.09 us, under the 0.580 V that the clamp holds | 4418, 4334 |

### 3.1 Failure at tt from the slow end

The clamp did not hold vctrl inside its window. For the first 0.75 us vctrl fell exactly as without the clamp (1.4277 V at 0.5 us in both runs), because the clamp conducted only once its amplifiers had charged the 2 pF MIM capacitors on the clamp devices' gates from a bias of about 3 uA. It then pulled vctrl down at about 0.24 V/us (1.383 V at 1 us, 1.140 V at 2 us), and vctrl stopped at 1.047 V at 2.5 us and rose again to 1.058 V at 3.09 us. Averaged over a reference cycle it never fell under 1.053 V after 2 us, at least 53 mV above the 1.000 V at which the clamp took the whole pump current in its DC sweep. The ring ran at full swing from 1.022 us and ended at 1018.2 MHz, so the loop was pulling vctrl toward band 0's lock point for N = 20 at about 1.06 V, above the clamp's window. Measured against the pump's own window the case returned at 1.022 us.

The cause of the offset was not found, because the run saved only vctrl, clk_div and fb_clk. The clamp's gate nodes and taps must be probed in the same transient, and the clamp must conduct within a few tens of nanoseconds of en (for example with its gate capacitors precharged while en is low), before the window can be relied on after a start beyond it.

## 4. Not run

With the clamp, 13 of the 16 cases were not run: band 15 at tt, every case at ss_cold and ff_hot, and band 0 from the slow end and band 15 at tt_rc_high. Without the clamp, the cases of section 2 are all that was run. A 3.1 us run with the ring running costs 30 to 75 minutes of CPU time on this machine, so the whole set did not fit the time available on 2 cores.
