# Control logic

## 1. Design

The control logic is one SystemVerilog module, whexa_ctrl (rtl/whexa_ctrl.sv), with every constant in the package whexa_pkg (rtl/whexa_pkg.sv). It powers the loop up in order, searches the oscillator band at the hold voltage, watches lock, repeats a search that does not lead to lock and holds four registers. Everything runs on ref_clk except a counter of fb_clk edges, whose value crosses to ref_clk in Gray code through two flip-flops. The asynchronous reset rst_n clears every flip-flop at once and is released through two flip-flops in each domain. Every output comes straight from a flip-flop, and no decode glitch reaches an analog pin.

yosys 0.69 reads the two files with read_slang and maps them with `synth -top whexa_ctrl` to 844 generic cells, 160 of them flip-flops, with no latch and no warning from the reader. Its placed and routed figures are in the datasheet (section 3.6).

## 2. Ports

The module's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | 50 MHz reference, clocks everything but the fb edge counter |
| rst_n | input | asynchronous reset, low active |
| fb_clk | input | divided clock from the counters |
| phase_wide | input | detector pulse wider than the phase window (section 6) |
| wr_en, addr[1:0], wdata[7:0] | input | register write, sampled on a rising ref_clk edge |
| rdata[7:0] | output | register addressed on the previous edge |
| bias_en | output | bias cell enable |
| en | output | ring and converter enable, rises 1 us after bias_en |
| hold | output | drives vctrl and vc1 to the hold voltage |
| pump_en | output | charge pump enable |
| div_rst | output | holds the counters in reset with fb_clk low |
| bypass | output | selects ref_clk onto clk_out |
| band[3:0] | output | oscillator band, band 0 the fastest |
| p[2:0], s[2:0] | output | program and swallow counts, N = 4P + S |
| locked | output | copy of STATUS.locked |

## 3. Registers

The register map is given below. Reserved bits read 0 and ignore writes.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CTRL | 0 enable | 0 | runs the start-up sequence, power-down when clear |
| | | 1 bypass | 0 | drives the bypass output |
| | | 2 auto_relock | 0 | a loss of lock restarts the search |
| | | 3 manual_band | 0 | uses BAND in place of the search |
| | | 4 restart | 0 | writing 1 restarts the search, from FAILED too, reads 0 |
| 1 | DIV | 6:4 P, 2:0 S | P 5, S 0 | divide ratio N = 4P + S |
| 2 | BAND | 3:0 | 0 | band for manual_band when written, band in use when read |
| 3 | STATUS | 0 locked | 0 | lock declared (section 6) |
| | | 1 lol | 0 | sticky loss of lock, cleared by writing 1 |
| | | 2 cal_fail | 0 | the kept band misses the target by more than it can tune |
| | | 3 div_error | 0 | the last DIV write was refused |
| | | 6:4 state | 0 | sequencer state (section 4) |
| | | 7 lock_fail | 0 | every lock try timed out and the sequencer stopped in FAILED (section 6) |

A DIV write is refused when S > P or when 4P + S lies outside 16 to 24. A refused write leaves P and S unchanged and sets div_error, and the next accepted write clears it. The accepted pairs give every N from 16 to 24 with S at most 4, within the swallow counter's range.

## 4. Start-up sequence

Writing CTRL.enable starts the sequence below. All times are counted in reference cycles of 20 ns.

| State | Code | Length | bias_en | en | hold | pump_en | div_rst |
|---|---|---|---|---|---|---|---|
| OFF | 0 | until enable is set | 0 | 0 | 0 | 0 | 1 |
| BIAS | 1 | 50 cycles (1 us) | 1 | 0 | 0 | 0 | 1 |
| HOLD | 2 | 100 cycles (2 us) | 1 | 1 | 1 | 0 | 0 |
| SEARCH | 3 | four steps of 40 cycles | 1 | 1 | 1 | 0 | 0 |
| NEIGHBOUR | 4 | none or 40 cycles | 1 | 1 | 1 | 0 | 0 |
| TRACK | 5 | until disabled or restarted, or 32 windows without lock | 1 | 1 | 0 | 1 | 0 |
| FAILED | 6 | until restarted or disabled | 1 | 0 | 0 | 0 | 1 |

en rises from a low level on the edge that leaves BIAS. The ring therefore always starts from a definite edge, after the bias has had 1 us. hold stays high through the search, and every band is counted at the hold voltage. hold falls, pump_en rises and band takes the kept value on the same edge. Lock needs at least four windows of TRACK, which makes the shortest cold start 439 cycles (8.78 us). FAILED stops the ring and keeps the bias, so clk_out is low and a restart can enter HOLD at once. Code 7 is unused and leads to OFF.

Each state ends once the timer has reached its length rather than on the exact count. A state register upset that leaves the timer past the end of its new state then ends that state on the next edge, where an exact compare would wait for ever on the saturated timer (doc/notes/logic-upset-timer.md).

Cold start, from the edge that sets enable to locked, was computed with model/coldstart.py and the figures typed into tests/cases (section 8.1). These are model figures from development runs on the schematic. The table lists them for every N.

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|
| tt (us) | 9.42 | 10.22 | 9.42 | 9.42 | 11.50 | 8.78 | 10.06 | 10.22 | 11.50 |
| ss (us) | 10.22 | 10.70 | 10.22 | 12.14 | 10.22 | 10.22 | 13.42 | 10.22 | 10.22 |
| ff (us) | 13.26 | 12.62 | 11.34 | 9.42 | 9.42 | 9.58 | 8.78 | 10.22 | 9.42 |

Every value meets the specification's 20 us stretch row. The worst is 13.42 us at ss and N = 22, 1.4 us over the 12 us budgeted in "Whexa architecture" (section 4). The longer starts are those whose kept band lies several per cent from the target at the hold voltage. The loop then slews out a frequency error, and the phase error's tail decays with R C1 (3.2 us at tt) before it stays inside the phase window.

## 5. Band search

Each search step sets a band, waits 8 cycles and counts fb_clk edges over the next 32. The count is the difference of two samples of the synchronised Gray count, and the synchroniser's two-cycle latency cancels. The search starts with band 8 and decides one bit per step from the most significant. A set bit switches capacitance in and slows the ring, and the bit is kept while the count is still above 32.

The search ends on the slowest band b whose count is still above 32, and its neighbour b + 1 lies on the other side of the target. The logic keeps whichever of the two has the count nearer 32, and the faster one on a tie. One of the two counts is known from the last step in every case but one, and at most one band is counted again (state NEIGHBOUR). The exception is a search that ends on band 15, which has no neighbour.

cal_fail is set when the kept band's count misses 32 by more than 8 (25 %). A larger miss cannot be pulled in, because each band tunes about 30 % either way over the control window. The sequencer still releases hold and enables the pump, and vctrl then rests at an end of the pump's window. locked stays low, so the lock timeout of section 6 repeats the search and ends in FAILED with cal_fail set.

## 6. Lock detector

In TRACK the logic compares fb with ref over consecutive windows of 32 cycles. The count of each window less 32 is clamped to plus or minus 7 and added into a slip count. The phase error is watched through phase_wide, sampled every cycle through two flip-flops. Lock and loss follow the rules below.

| Event | Rule |
|---|---|
| lock declared | at the end of a window, when the four windows just ended sum to a slip of at most 1 edge, phase_wide was low in every cycle of them, and cal_fail is clear |
| lock lost | phase_wide is seen high, or the slip count has moved by 2 edges or more since lock was declared |
| after a loss | locked falls and lol is set, and lock must again be earned over four new windows |

The slip count alone would keep locked high at a steady frequency error of up to 0.78 % (0.64 edges over four windows at 49.75 MHz), which the phase window rules out. phase_wide must come from a window circuit beside the detector that goes high when an up or dn pulse lasts longer than 3 ns (PHASE_WINDOW_PS in the package) and stays high over the next reference cycle. The phase window (circuits/phasewin.spice) is that circuit: either pulse charges a capacitor through a res_high_po resistor and sets a latch once the ramp crosses an inverter's threshold, and the flag is held until just after the next rising edge of ref. Its threshold is 2.75, 4.0 and 2.0 ns at tt, ss and ff (development runs of benches/phasewin.py, schematic). In the testbench phase_wide is driven from the model's detector pulse widths in this way.

A lock timeout ends TRACK after 32 windows (20.48 us, LOCK_TIMEOUT_WINDOWS) in which locked stayed low, counted from entry and cleared while locked is high. The slowest cold start of the model (14.06 us at ss) spends at most 7.84 us of it in TRACK, and a start within the 20 us stretch row at most 13.78 us. The timeout returns to HOLD, so vctrl is held again and the band searched again, and counts a try. The third timeout in a row (LOCK_TRIES) enters FAILED instead and sets STATUS.lock_fail. The count is cleared by a lock, a restart (CTRL.restart or a change of N) and power-down. No timeout runs with manual_band set, since there is then no search to repeat (doc/notes/logic-no-lock-timeout.md).

## 7. Modes

In normal operation the loop runs through the sequence of section 4 and stays in TRACK. The other modes are described below.

| Mode | Set by | Behaviour |
|---|---|---|
| bypass | CTRL.bypass | the bypass output follows the bit on the next edge and the loop runs on. The converter gates ref_clk with en, so clk_out carries ref_clk only while en is high. |
| manual band | CTRL.manual_band | band follows the value written to BAND, the search is skipped (HOLD leads to TRACK) and cal_fail stays clear |
| power-down | CTRL.enable clear | the next edge returns to OFF from any state. bias_en, en, hold and pump_en fall together, div_rst rises and locked falls. |
| auto relock | CTRL.auto_relock | a loss of lock returns to HOLD, where vctrl and vc1 are held for 2 us before the search runs again |
| restart | CTRL.restart | from SEARCH, NEIGHBOUR, TRACK or FAILED, returns to HOLD as auto relock does and clears the try count |
| failed | three lock timeouts in a row | the ring stops with the bias kept (en, hold and pump_en low, div_rst high), lock_fail is set and cal_fail keeps the last search's result. Left by a restart, a change of N or a new enable. |

An accepted DIV write that changes N also returns to HOLD from SEARCH, NEIGHBOUR or TRACK whenever the loop is enabled and manual_band is clear, whatever auto_relock says. Relocking in the old band could leave the loop gain outside its budget. A write that keeps N (P = 4, S = 4 in place of P = 5, S = 0) changes p and s only. Without auto_relock a loss leaves the loop in TRACK, where the lock timeout repeats the search if lock is not earned again within 32 windows. A failed calibration ends in FAILED after three tries unless a restart, a change of N or a power cycle comes first.

## 8. Verification

### 8.1 Loop model

The testbench closes its loops around model/timeloop.py, a phase-domain model stepped through each reference cycle in 40 sub-steps. The ring's frequency is that of its band at the hold voltage, scaled by the load overdrive that vctrl leaves (Kvco/N = fref/Vov). The bank adds equal capacitors, and the period grows linearly with the band code between band 0 and band 15. The detector is a three-state machine on ref and fb edges, and its up state drives the pump's sink. The filter is solved exactly between edges, with no pump current where the pump would leave its control window. The figures of each corner are typed into tests/cases/timeloop_CORNER.toml, each naming the development run of tests/logic/loop_figures.py that produced it on the schematic. The hold path was being changed while those runs were made, and the files record the hold voltages they saw (0.8203, 0.8115 and 0.8343 V at tt, ss and ff).

At those voltages the slowest band runs at 986.5 MHz at ff, 23 % above the 800 MHz of N = 16, and the fastest runs at 1174 MHz at ss, 2 % below the 1.2 GHz of N = 24. Both still lie within the search's reach, but the lock point at ff and N = 16 is outside the share of plus or minus 7 % that the loop-gain budget of "Whexa architecture" (section 2) allows for the lock point within its band.

### 8.2 Testbench

The cocotb testbench (tests/logic/cases.py with tests/logic/harness.py) drives ref_clk, reads the logic's band, hold, pump_en, en, div_rst, p and s on every edge, steps the model one cycle and drives back its fb_clk edges and phase_wide. A fault case can replace the ring's fb rate in the model by a fixed one, so that fb stops or runs off frequency whatever the band and vctrl, while the model's detector and pump still see those edges. Each check that fails counts once in the figure failures. The table gives the cases and the result of the development run of `signoff sim signoff/whexa.toml logic --corner tt` on branch issue13-watchdog at commit 0ef64c3, which gave failures = 0 and unknown_outputs = 0.

| Case | Stimulus | Checks | Result |
|---|---|---|---|
| lock, 9 runs | N = 16, 20 and 24 with the tt, ss and ff figures | sequence order and times, nearest band, p and s, lock within 20 us, lock time equal to model/coldstart.py, lock held 8 windows, phase error under 0.5 ns | all passed |
| band boundary, 2 runs | target 0.08 and 0.85 of a step above the slower of bands 6 and 7 | the nearer band kept (7, then 6) and lock | all passed |
| calibration fails, 2 runs | every band too slow at N = 24, or too fast at N = 16 | cal_fail set, locked low for 16 windows, lol clear, band 0 or band 15 kept, then the failed state as below with cal_fail kept | all passed, FAILED 80.48 and 78.08 us after enable |
| frequency error | pump output lost after lock, ring 1 % fast | loss within 64 cycles, lol set, no search without auto_relock, lol cleared by writing 1 | all passed |
| manual band at 995 MHz | manual band whose top is 995 MHz at N = 20 | locked low for 60 us, fb pinned at 49.75 MHz, no search, cal_fail clear | all passed |
| cycle slip | one fb edge lost after lock, auto_relock set | loss within 64 cycles, lol set, search restarted, lock again | all passed |
| refused DIV | P, S = 6, 4 and 4, 5 and 3, 3 and 6, 1 while locked, then 4, 4 | div_error, DIV, p and s unchanged, no restart, then accepted with lock kept | all passed |
| DIV change | N from 20 to 22 while locked, with and without manual_band | search restarted and lock in the nearest band for N = 22, or no search in manual band | all passed |
| bypass | bypass set and cleared while locked | bypass follows, lock and pump kept, CTRL read back | all passed |
| power-down | enable cleared while locked, then set again | every enable low, div_rst high, state 0, then the full sequence and lock | all passed |
| restart | CTRL.restart while locked | search restarted, restart reads 0, lock again | all passed |
| fb stopped in TRACK | fb stopped from the first cycle of TRACK, auto_relock set | three searches, each followed by exactly 1024 cycles of TRACK, locked never high, then FAILED held for 4 windows with the ring stopped, bias kept, lock_fail set and lol clear. cal_fail set by the repeats. fb restored and CTRL.restart: lock_fail cleared and lock again | all passed, FAILED 80.48 us after enable, lock 10.50 us after the restart |
| fb 5 % fast for good | fb at 52.5 MHz from enable | the failed state as above with cal_fail clear, then enable cleared and set with the fault kept: FAILED left, and three tries again before FAILED | all passed, FAILED 78.08 us after each enable |
| fb 5 % slow for good | fb at 47.5 MHz from enable | as above, left by CTRL.restart | all passed, FAILED 80.48 us after enable and 79.48 us after the restart |
| lock never reached | pump output lost from enable, target midway between bands 6 and 7 at N = 20 | the failed state as above with cal_fail clear, then the pump restored and enable cleared and set: lock again | all passed, FAILED 78.08 us after enable, lock 10.06 us after the new enable |
| lock on a repeat | fb stopped for the first try only, auto_relock set, then stopped for good after lock | the first try times out after 1024 cycles and the repeat locks. The loss then restarts the search, and all three tries run again before FAILED, with lol and cal_fail set | all passed, FAILED 79.46 us after the loss's HOLD |
| state upset, 16 runs | state register set to each code 0 to 7 80 cycles into HOLD, fb running or stopped from then on | locked (fb running) or FAILED (fb stopped, or code 6) within 4086 cycles, then held for 4 windows | all passed, lock 443 to 1588 cycles after the upset, FAILED 3641 to 4024 cycles after it with fb stopped, or at once from code 6 |

Each time to FAILED is to the first edge at which STATUS reads it, one cycle after the state is entered. The whole bench, reset test included, takes about 35 s. A planted fault (tests/faults/logic_div_range.patch) compares 4P + S with 24 by < in place of <=, which refuses both pairs of N = 24. A development run of benches/logic.py on a copy with the patch applied reported it as 6 failures, in the three N = 24 lock runs.

### 8.3 Reset test

tests/logic/reset_tb.sv runs in Icarus 13 with no initial value in the design, and every register is X until reset. It asserts rst_n for three cycles, reads back all four registers, enables the loop and runs 400 cycles with fb_clk toggling. An output counts as unknown if any of its bits is X or Z at any falling ref_clk edge from reset on. The figure unknown_outputs was 0 in the same run.
