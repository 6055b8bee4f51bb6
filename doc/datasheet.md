# Whexa datasheet

## 1. Design

Whexa multiplies a 50 MHz reference by N = 16 to 24 (N = 4P + S) to give 0.8 to 1.2 GHz on SKY130 at 1.8 V. The detector is the precharged PFD with the modified inverter and voltage-divider transistors of "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.1.3), with identical input buffers on ref and fb. It drives a cascoded charge pump with current-steering switches, whose current is a reference voltage across a res_high_po resistor matched to the loop filter's. The filter is a series res_high_po and cap_mim_m3_1 zero with a shunt cap_mim_m3_1. The oscillator is a three-stage differential ring of source-coupled cells with symmetric loads and a replica-bias amplifier, with a 4-bit bank of switched MIM capacitors on each of its six outputs. A CML-to-CMOS converter drives the output and a TSPC pulse-swallow divider. A beta-multiplier cell biases every block.

The ring speeds up as vctrl falls, so the detector's up output (reference leading) drives the pump's sink and its dn output drives the source. Every block is a hand-written subcircuit in circuits/, and circuits/whexa.spice connects them. The control logic, whexa_ctrl, is described in doc/logic.md, the detector and pump in doc/pfdcp.md, the divider in doc/divider.md and the phase-domain model in doc/model.md.

## 2. Ports

### 2.1 Synthesiser

The top subcircuit, whexa, has the following ports. Its digital inputs are driven by the control logic, whexa_ctrl.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_clk | input | 50 MHz reference |
| bias_en | input | enables the bias cell, high at least 1 us before en |
| en | input | enables the detector, the ring and the converter, and the ring starts on its rising edge |
| pump_en | input | enables the charge pump |
| hold | input | drives vctrl and vc1 to the hold voltage |
| div_rst | input | holds the counters in reset with fb_clk low |
| bypass | input | selects ref_clk onto clk_out while en is high |
| band3 to band0 | input | band of the ring, band 0 the fastest |
| p2 to p0, s2 to s0 | input | program and swallow counts, N = 4P + S |
| clk_out | output | synthesised clock, low while en is low (bench load four clkbuf_4 inputs and 100 fF) |
| fb_clk | output | divided clock, to the control logic |
| phase_wide | output | high after a detector pulse longer than the phase window, to the control logic |

### 2.2 Control logic

The control logic is one SystemVerilog module, whexa_ctrl (rtl/whexa_ctrl.sv), with its constants in the package whexa_pkg (rtl/whexa_pkg.sv). It has the following ports.

| Port | Direction | Function |
|---|---|---|
| ref_clk | input | 50 MHz reference, clocks everything but the fb edge counter |
| rst_n | input | asynchronous reset, active low |
| fb_clk | input | divided clock from the synthesiser |
| phase_wide | input | from the synthesiser's phase window |
| wr_en, addr[1:0], wdata[7:0] | input | register write, taken on a rising ref_clk edge |
| rdata[7:0] | output | register that addr selected at the previous rising ref_clk edge |
| bias_en, en, hold, pump_en, div_rst, bypass | output | to the synthesiser's inputs of the same names |
| band[3:0], p[2:0], s[2:0] | output | to band3 to band0, p2 to p0 and s2 to s0 |
| locked | output | copy of STATUS.locked |

Every output comes straight from a flip-flop, so no decode glitch reaches an analog input. rst_n clears every flip-flop at once and is released through two flip-flops in each clock domain. The count of fb_clk edges crosses to ref_clk in Gray code through two flip-flops. phase_wide is sampled through two flip-flops.

## 3. Control, start-up and modes

whexa_ctrl runs on ref_clk, and every time in this section is counted in reference cycles of 20 ns at 50 MHz. Cycle counts are the package constants named beside them. Circuit figures come from the sign-off run of `.ci/run` on a clean clone of commit 31e5adc (`signoff run signoff/whexa.toml`, extracted detector and pump, other blocks on their schematics), here called the sign-off run, unless another run is named.

### 3.1 Registers

The register map is given below. Access R/W is read and write, R is read only, W1C is read and cleared by writing 1, and W is written and reads 0. Reserved bits read 0 and ignore writes. The reset values are those that rst_n sets.

| Address | Register | Bits | Field | Reset | Access | Function |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 | R/W | runs the start-up sequence when set, power-down when clear |
| | | 1 | bypass | 0 | R/W | drives the bypass output, so clk_out carries ref_clk while en is high |
| | | 2 | auto_relock | 0 | R/W | a loss of lock restarts the search |
| | | 3 | manual_band | 0 | R/W | the band output follows BAND and the search is skipped |
| | | 4 | restart | 0 | W | writing 1 restarts the search, from the failed state too |
| | | 7:5 | | 0 | | reserved |
| 1 | DIV | 2:0 | S | 0 | R/W | swallow count |
| | | 6:4 | P | 5 | R/W | program count, N = 4P + S (20 after reset) |
| | | 3, 7 | | 0 | | reserved |
| 2 | BAND | 3:0 | band | 0 | R/W | written, the band used with manual_band. Read, the band output in use |
| | | 7:4 | | 0 | | reserved |
| 3 | STATUS | 0 | locked | 0 | R | lock declared (section 3.4) |
| | | 1 | lol | 0 | W1C | loss of lock, sticky |
| | | 2 | cal_fail | 0 | R | the kept band misses the target by more than it can tune (section 3.3) |
| | | 3 | div_error | 0 | R | the last DIV write was refused |
| | | 6:4 | state | 0 | R | sequencer state (section 3.2) |
| | | 7 | lock_fail | 0 | R | every lock try timed out and the sequencer stopped in FAILED (section 3.4) |

A CTRL write sets all five control bits at once. A restart or a change of bypass must therefore be written with enable set (0x11 for a restart), or it powers the loop down. Outputs that follow a register (bypass, band under manual_band, p and s) change on the rising edge after the write.

A DIV write is accepted only when S is at most P and 4P + S lies within 16 to 24. A refused write leaves P and S unchanged and sets div_error, and the next accepted write clears it. The accepted pairs are listed below. The divider bench counts all eleven on transistors (section 6.4).

| N | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|
| P, S | 4, 0 | 4, 1 | 4, 2 | 4, 3 | 4, 4 or 5, 0 | 5, 1 | 5, 2 | 5, 3 | 5, 4 or 6, 0 |
| Output (GHz) | 0.80 | 0.85 | 0.90 | 0.95 | 1.00 | 1.05 | 1.10 | 1.15 | 1.20 |

An accepted write that changes N restarts the search (section 3.5). A write that keeps N, such as P = 4, S = 4 in place of P = 5, S = 0, changes p and s only.

### 3.2 Start-up sequence

Setting CTRL.enable starts the sequence below. Each state follows the last without software action, and the outputs change on the edge that enters the state. The times count rising ref_clk edges from the edge that takes the write (RTL parameters).

| State | Code | Length (cycles) | Length (us) | Entered at (us) | bias_en | en | hold | pump_en | div_rst |
|---|---|---|---|---|---|---|---|---|---|
| OFF | 0 | until enable is set | | | 0 | 0 | 0 | 0 | 1 |
| BIAS | 1 | 50 (BIAS_CYCLES) | 1.00 | 0.02 | 1 | 0 | 0 | 0 | 1 |
| HOLD | 2 | 100 (HOLD_CYCLES) | 2.00 | 1.02 | 1 | 1 | 1 | 0 | 0 |
| SEARCH | 3 | 4 steps of 8 + 32 (SETTLE_CYCLES, WINDOW_CYCLES), 160 | 3.20 | 3.02 | 1 | 1 | 1 | 0 | 0 |
| NEIGHBOUR | 4 | 0 or 40 | 0 or 0.80 | 6.22 | 1 | 1 | 1 | 0 | 0 |
| TRACK | 5 | until disabled or restarted, or 1024 without lock (LOCK_TIMEOUT_WINDOWS) | 20.48 without lock | 6.22 or 7.02 | 1 | 1 | 0 | 1 | 0 |
| FAILED | 6 | until restarted or disabled | | 78.06 to 80.46 | 1 | 0 | 0 | 0 | 1 |

FAILED is entered only after three tries in a row end without lock (section 3.4), and its entry time is that of a start in which every try times out. Code 7 is not used and leads to OFF on the next edge.

locked can rise at the earliest after four lock windows (LOCK_WINDOWS, WINDOW_CYCLES) of 32 cycles in TRACK, 2.56 us. The shortest cold start is therefore 439 cycles (8.78 us), or 479 cycles (9.58 us) when the neighbouring band is counted. A longer one is set by the loop's own settling in TRACK.

The analog blocks follow the outputs as the next table shows. en rises from a low level on the edge that leaves BIAS, so the ring always starts from a definite edge, with the bias up for 1 us. hold stays high through the search, so every band is counted at the hold voltage. hold falls, pump_en rises and band takes the kept value on the same edge. In FAILED en is low, so clk_out and fb_clk are low and no clock at a wrong frequency leaves the synthesiser. The bias stays up there, so a restart can enter HOLD at once.

| State | What the synthesiser does | Figure, tt, ss, ff | Source |
|---|---|---|---|
| BIAS | the bias cell starts | 157, 170 and 129 ns to its currents | bias bench, development run on the schematic (section 6.1) |
| HOLD | the ring starts from en and clk_out carries its clock | longest start 43.4, 57.5 and 31.6 ns over every band | bands bench, sign-off run |
| HOLD | vctrl and vc1 are driven to the hold voltage | 0.814, 0.800 and 0.848 V | loop bench, sign-off run |
| HOLD | both capacitors settle from 0 V | within 0.001, 0.001 and 0.004 mV after 2 us | hold bench, sign-off run |
| HOLD, SEARCH | supply of the bias cell, pump and filter with the hold buffer on, at the end of the hold | 2.76, 2.50 and 3.04 mW | hold bench, sign-off run |
| TRACK | the pump closes the loop | cold start to locked, longest over N = 16 to 24: 11.50, 14.06 and 12.62 us | model bench, sign-off run |

clk_out carries the ring's clock from the rising edge of en, at the frequency of each trial band during the search. At the hold voltage the bands run from 581 to 1819 MHz at tt, 376 to 1176 MHz at ss and 952 to 3066 MHz at ff (loop bench band scan, sign-off run). The clock is therefore usable only once locked is high.

The logic bench closes the logic's loops around the phase-domain loop model, with each corner's figures typed into tests/cases from development runs on the schematic. It gave the cold starts below, from the enabling write to locked (logic bench, sign-off run).

| Corner | N = 16 (us) | N = 20 (us) | N = 24 (us) |
|---|---|---|---|
| tt | 9.42 | 11.50 | 11.50 |
| ss | 10.22 | 10.22 | 10.22 |
| ff | 13.26 | 9.42 | 9.42 |

The hold voltage is one threshold-tracking Vgs of a pfet_01v8_lvt below 5/8 vdd, so the overdrive of the ring's lvt loads at the hold voltage, and with it Kvco/N = fref/Vov, stays nearly the same over corners. The search therefore starts every corner at the same loop gain.

### 3.3 Band search

Each search step sets a band, waits 8 cycles (SETTLE_CYCLES) for the ring, and counts fb_clk edges over the next 32 (WINDOW_CYCLES, target COUNT_TARGET = 32). One count is 3.1 % of the target frequency. The search starts at band 8 and decides one bit a step from the most significant. A set bit switches capacitance in and slows the ring, and the trial bit is kept while the count is still above 32.

The search ends on the slowest band whose count is above 32 and its slower neighbour, which lies on the other side of the target. The logic keeps whichever of the two has its count nearer 32, and the faster one on a tie. Where the last step leaves only one of the two counted, the other is counted in NEIGHBOUR. If no band counts above 32, bands 1 and 0 are compared in this way. A search in which every band counts above 32 ends on band 15, which has no neighbour and is kept.

cal_fail is set when the kept band's count misses 32 by more than 8 (CAL_REACH, 25 %), because each band tunes about 30 % either way over the control window. The sequencer still releases hold and enables the pump, and vctrl then rests at an end of the pump's control window (0.300 to 1.475 V at tt, model bench, sign-off run). locked stays low while cal_fail is set, so the lock timeout repeats the search (section 3.4), and after three tries the sequencer stops in FAILED with cal_fail still set. cal_fail is cleared when a new search starts, when manual_band skips the search, and at power-down.

### 3.4 Lock detection

In TRACK the logic counts fb_clk edges over consecutive windows of 32 reference cycles (0.64 us). Each window's count less 32 is limited to plus or minus 7 (DELTA_LIMIT) and added into a slip count. The phase error is watched through phase_wide. Lock and its loss follow the rules below (LOCK_WINDOWS, LOCK_MOVE and LOSS_MOVE).

| Event | Rule |
|---|---|
| lock declared | at the end of a window, when the four windows just ended sum to a slip of at most 1 edge, phase_wide was low throughout them, and cal_fail is clear |
| lock lost | phase_wide is seen high, or the slip count has moved by 2 edges or more since lock was declared |
| after a loss | locked falls and lol is set, and lock must again be earned over four new windows |
| lock timeout | 32 windows (1024 cycles, 20.48 us, LOCK_TIMEOUT_WINDOWS) have ended in TRACK with locked low and manual_band clear. The sequencer returns to HOLD, so the search is repeated, and counts a try |
| tries run out | the third timeout in a row (LOCK_TRIES) enters FAILED in place of HOLD and sets lock_fail |

locked falls on the third rising ref_clk edge after phase_wide rises, two of them in the synchroniser. A slip is seen at the end of the window in which it completes. The slip count alone would keep locked high at a steady frequency error of up to 0.78 % (one edge in four windows), for example a band that tops out at 995 MHz at N = 20. The phase window rules this out. It raises phase_wide when an up or dn pulse lasts longer than its threshold, 2.75, 4.0 and 2.0 ns at tt, ss and ff (phasewin bench, sign-off run, against the project's limits of 1.5 to 5 ns), and holds it until just after the next rising edge of ref_clk. The package's PHASE_WINDOW_PS of 3 ns is used only by the model and the logic bench.

The timeout is set by the slowest lock. The longest cold start of the model, 14.06 us at ss (model bench, sign-off run), spends at most 7.84 us of it in TRACK, and a start that meets the 20 us stretch row can spend at most 13.78 us there. Windows are counted from the edge that enters TRACK and the count is cleared while locked is high, so a loss without auto_relock also starts a timeout. A repeat passes through HOLD, where vctrl is held again before the band is counted, so a ring that ran past the divider's counting range at the top of the control window starts again from the hold voltage. The try count is cleared by a lock, by a restart (CTRL.restart or a change of N) and at power-down. When every try times out, FAILED is entered 3902 cycles (78.04 us) after the edge that first enters BIAS, or 4022 cycles (80.44 us) when every search counts the neighbouring band. With manual_band set no timeout runs, since there is no search to repeat, and locked low is then the only sign of a loop that does not lock.

### 3.5 Modes

In normal operation CTRL.enable is set with manual_band clear, the loop runs through the sequence of section 3.2 and stays in TRACK with clk_out at N x 50 MHz. The modes are given below. Each takes effect on the rising ref_clk edge after the write that sets it.

| Mode | Entered by | Outputs | Left by |
|---|---|---|---|
| normal | writing CTRL.enable = 1 | sequence of section 3.2, then bias_en, en and pump_en high, hold low, band the kept band, locked as in section 3.4 | any of the modes below |
| bypass | CTRL.bypass = 1, with enable set | bypass high, so clk_out carries ref_clk. The loop runs on and keeps lock, because fb_clk still comes from the ring. With en low clk_out stays low, bypass or not. | CTRL.bypass = 0, after which clk_out carries the ring's clock again |
| manual band | BAND written, then CTRL.manual_band = 1 | band follows BAND in every state. From enable, HOLD leads straight to TRACK after its 2 us, with no search and cal_fail clear. A change of N starts no search. If the band cannot reach N x 50 MHz, locked stays low and vctrl rests at an end of the control window. | CTRL.manual_band = 0. band returns on the next edge to the last search's result (band 0 if none has run since reset), and once in TRACK no search runs until a restart |
| power-down | CTRL.enable = 0, or rst_n low | state OFF from any state. bias_en, en, hold and pump_en low, div_rst high, locked low, cal_fail cleared. clk_out, the divider's clock and fb_clk are low. The pump and hold path no longer drive vctrl and vc1. The other register bits, band, p and s keep their values, where rst_n sets them to their reset values. | CTRL.enable = 1, which runs the whole sequence from BIAS |
| auto relock | CTRL.auto_relock = 1 | on a loss of lock, locked falls and lol is set, and the sequencer returns to HOLD on the same edge: pump_en falls, hold rises and the search runs again | lock in the new band, or any other mode |
| restart | CTRL.restart = 1 with enable set, or an accepted DIV write that changes N while manual_band is clear | from SEARCH, NEIGHBOUR, TRACK or FAILED, the sequencer returns to HOLD as in auto relock and the try count is cleared. restart reads 0. In BIAS and HOLD the request is ignored, since the search has not run. | lock in the new band |
| failed | three lock timeouts in a row (section 3.4) | state FAILED and lock_fail set. bias_en and div_rst high, en, hold, pump_en and locked low, so clk_out and fb_clk are low. cal_fail keeps the last search's result, which tells a band that cannot reach the target from a loop that does not settle. | a restart as above, or CTRL.enable cleared and set again, which runs the whole sequence from BIAS |

Without auto_relock, a loss leaves the sequencer in TRACK with the pump on, and locked is earned again if the loop recovers within the lock timeout. After it the search is repeated as in section 3.4. A failed calibration keeps locked low, so it ends in FAILED after three tries unless a restart, a change of N or a power cycle comes first. A CTRL write that keeps enable set, for example to change bypass, does not leave FAILED. After a loss with auto_relock, or a restart, lock takes at least 100 + 160 + 128 = 388 cycles (7.76 us) from the edge that enters HOLD, or 428 cycles (8.56 us) with the neighbouring band counted (RTL parameters). In the logic bench a lost fb edge after lock at tt and N = 20 was relocked 10.48 us after the loss (cycle_slip case, sign-off run). The bypass selector in the converter is a NAND multiplexer with no synchroniser, so clk_out can carry a short pulse when bypass changes. That change-over has not been simulated. The supply current in power-down is given in section 5.1.

The logic bench checks each of these modes, the refused DIV pairs and a calibration that cannot succeed at either end of the bank. Four more cases stop fb when TRACK is entered, hold fb 5 % fast or 5 % slow for good, and open the pump's output with the target midway between two bands. Each of them and each failed calibration ends in FAILED after three tries of exactly 1024 cycles in TRACK, and leaves it by CTRL.restart or by a new enable, to lock again once the fault is removed or to run all three tries again while it stays. A further case locks on the second try and then stops fb, and all three tries run again, since the lock cleared the count. The bench also sets the state register to each of its eight codes 80 cycles into HOLD, with fb running and with fb stopped there, and every run ends locked or in FAILED within 4024 cycles of the upset (4086 allowed). The development run of `signoff sim signoff/whexa.toml logic --corner tt` on branch issue13-watchdog at commit 0ef64c3 ended with 0 failed checks and no unknown output after reset (rows logic_bench and logic_reset).

### 3.6 Implementation

whexa_ctrl is synthesised, placed and routed on sky130hd by the stock OpenROAD flow (flow/run.py, the bench flow), from the same RTL that the logic bench simulates. With the lock timeout it gives 876 cells, 160 of them flip-flops, on a die of 168.61 um square at 35 % core utilisation. The flow repairs timing at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The routed layout is then timed with one corner loaded at a time, with parasitics extracted by the kit's rules and a 5 % derate, as the next table shows (bench flow, development run of `signoff sim signoff/whexa.toml flow --corner tt` on branch issue13-watchdog at commit 0ef64c3; the sign-off run of commit 0c778ef gave the same slacks and no violation). The sign-off run of `.ci/run` on commit 226f5bb, before the lock timeout, gave 815 cells and 152 flip-flops with slacks of 0.919 and 0.101 ns.

| Row | Corner | Figure | Limit |
|---|---|---|---|
| logic_setup, worst setup slack (ns) | slow | 0.804 | at least 0 |
| logic_hold, worst hold slack (ns) | fast | 0.088 | at least 0 |
| logic_routed, violations after detailed routing | | 0 | 0 |

ref_clk is constrained at 20 ns. fb_clk is constrained at 5.5 ns, faster than the fastest that the band search can meet, which is band 0 at the hold voltage at ff (2827.8 MHz in the bands bench) divided by 16. The two clocks are asynchronous. Each bit of the Gray-coded fb count is bounded to one fb_clk period into its first synchroniser stage, with no hold check, which keeps the bus skew under one count (worst slack 4.33 ns at slow). rst_n and phase_wide carry the same bound. Register inputs and every output are budgeted 6 ns from the mean clock arrival at the registers. No DRC, LVS or antenna check of the routed logic was run. The routed layout is shown below (doc/img/logic_layout.png, made by doc/plots/logic_layout.py from the flow's own picture in the development run), with the power straps across the rows and the ports on the die's edge.

![Routed control logic](img/logic_layout.png)

## 4. Loop design point

The loop is sized from the oscillator gain measured at each corner, as Kvco/N = fref/Vov. The filter was chosen with the model over loop gains of 0.78 to 1.26 of nominal and R C of 0.74 to 1.33 (`python3 -m model.study`): R = 4.5 kOhm, C1 = 700 pF and C2 = 6.25 pF give 1.71 to 3.24 MHz of bandwidth, at most 0.40 dB of peaking and a phase margin of at least 59 degrees over that spread, with 22.4 ps left at cycle 40 after a 0.5 ns step at its worst. The table gives the loop's elements as measured by the loop bench at N = 20 in the band that the search takes at the hold voltage (sign-off run of `.ci/run` on a clean clone of commit 0c778ef, extracted detector and pump, other blocks on their schematics).

| Quantity | tt | ss | ff |
|---|---|---|---|
| Hold voltage (V) | 0.814 | 0.800 | 0.848 |
| Band, preset vctrl (V) | 6, 0.8183 | 2, 0.7794 | 14, 0.8462 |
| Kvco/N at the lock point, 15 mV step (MHz/V) | 105.5 | 100.0 | 105.9 |
| Icp up, dn (uA) | 21.96, 21.96 | 17.69, 17.67 | 27.50, 27.54 |
| R (kOhm) | 4.499 | 5.307 | 3.765 |
| C1, C2 (pF) | 700.0, 6.27 | 785.4, 7.04 | 619.1, 5.55 |
| Detector gain, fitted over +-300 ps | 1.115 | 1.111 | 1.117 |
| Static error in the loop's own pairing (ps) | 8.8 | 5.2 | 14.2 |

The extracted pump raised the hold voltage by 7 to 13 mV over the schematic's (0.804, 0.793 and 0.835 V in the sign-off run of commit ff4a775), so at ff the search now takes band 14. The detector's static error at the lock point moved from -2.6 to -2.9 ps on the schematic to 5 to 14 ps on the extracted cells.

Kvco/N at the hold point of the band that the search takes for each N is printed by the bands bench. Over N = 16 to 24 it is 98.6 to 106.5 MHz/V at tt and 94.5 to 107.3 MHz/V at ss, within the 10 % share of the gain budget (the same run). At ff band 15 runs at 952.8 MHz at the hold voltage (model bench, same run), so N = 16 to 19 all fall in band 15, and N = 16 locks 16 % below the band's hold frequency with Kvco/N of 127.5 MHz/V (127.9 MHz/V, 23 % below, on the schematic). That is 28 % above nominal and outside the budget's 7 % share for the lock point within the band, although the model's bandwidth and peaking still meet their rows there. Covering 0.8 to 1.2 GHz at the hold voltage at every corner needs a bank span of about 3.6, where a 4-bit binary bank with steps of at most 14 % gives 3.1 (doc/notes/vco-ff-hold-coverage.md).

## 5. Closed loop

The loop bench (`loop`, benches/model.py --loop with benches/loop.py) works at N = 20 (P = 4, S = 4). It finds the hold voltage, runs the bands that the search counts there on the ring and converter (started by a rising en), keeps the band that the search keeps, and searches the preset of vctrl on the whole synthesiser with the pump off until fb_clk is within 0.03 % of 50 MHz. The ring's gain is measured with a 15 mV step of vctrl at the first preset, beside the first tune run, and each later preset is a Newton step on it. Every tune run after the first places the reference where the step run will put it, so the last one also places the run on transistors alone (doc/notes/loop-cpu-time.md). The whole loop on transistors over 73 compared cycles took 40 to 51 minutes a corner in the sign-off run of commit 1db24ce, over the 30 minutes that the specification allows it, so two runs serve in its place and run at once. They are listed in the table below.

| Run | Blocks | Cycles | Figures |
|---|---|---|---|
| Settling run | bias, extracted detector and pump, filter and phase window on transistors. The ring, converter, prescaler and counters are one behavioural stand-in (benches/behavioural/osc_divider.spice), set to the preset's measured frequency and the ring's measured gain at the run's corner | 5 pump off, 73 compared | step_ps, late_error_ps, held_cycles, model_error_pct |
| Transistor run | every block on transistors, with the extracted detector, pump and ring, four clkbuf_4 cells on clk_out and a flip-flop clock pin on fb_clk | 5 pump off, 10 compared | count_errors, wrong_corrections, transistor_step_ps, transistor_model_error_pct, power_mw |

Both runs preset C1 and C2, keep the pump off for five reference cycles, and place the reference's crossing 0.5 ns ahead of the fb edge. The phase error is the raw time from the reference edge to the fb edge at the detector's inputs, with nothing subtracted. The transistor run counts the converter's clk_div edges between consecutive fb edges, which must be N in each of its ten cycles (project row loop_count), and an error of over 25 ps must never grow away from zero from one cycle to the next (project row loop_correction). Its supply power is averaged over its last eight cycles. The whole loop on transistors remains a development run (`make loop-whole`).

The table gives the loop bench's figures from the run of `.ci/run` on a clean clone of commit 5c1c7b5, with the extracted detector, pump and ring and the other blocks on their schematics. Each figure names its run.

| Figure | Run | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| Band kept at the hold voltage | lock point, transistors | | 5 | 2 | 10 |
| Preset vctrl (V) | lock point, transistors | | 0.83239 | 0.80686 | 0.85231 |
| Preset frequency error (%) | lock point, transistors | within 0.03 | -0.0045 | -0.0073 | -0.0117 |
| Kvco/N at the first preset (MHz/V) | lock point, transistors | | 104.37 | 104.14 | 97.89 |
| Error at the first compared edge (ps) | settling | 450 to 550 | 499.691 | 499.366 | 500.135 |
| Largest error from cycle 40 on (ps) | settling | at most 50 | 16.485 | 17.676 | 21.140 |
| Model's largest error from cycle 40 on (ps) | model | | 3.3 | 5.2 | 9.1 |
| Model against the settling run, cycles 0 to 40 (% of step) | model and settling | at most 20 | 3.94 | 4.08 | 3.38 |
| Cycles after cycle 40 | settling | at least 20 | 32 | 32 | 32 |
| Error at the first compared edge (ps) | transistors alone | | 501.231 | 499.544 | 501.492 |
| Cycles with other than 20 ring cycles (loop_count) | transistors alone | 0 | 0 | 0 | 0 |
| Errors over 25 ps growing away from zero (loop_correction) | transistors alone | 0 | 0 | 0 | 0 |
| Model against the run on transistors alone, cycles 0 to 9 (% of step) | model and transistors alone | at most 20 | 3.21 | 2.30 | 2.67 |
| Supply power, last 8 cycles (mW) | transistors alone | at most 9 at tt | 6.985 | 5.203 | 10.003 |
| CPU time of both runs (s) | both | | 804.6 | 772.7 | 847.3 |
| CPU time of the bench (s) | all | | 1413.8 | 1352.7 | 1549.0 |

Every row is met at every corner. The model follows the settling run within 3.4 to 4.1 % of the step, and the run on transistors alone within 2.3 to 3.3 % over its ten cycles. The settling run and the run on transistors alone were not compared with each other directly. The run on transistors alone counted 20 ring cycles in every reference cycle and corrected in the right sense every cycle at every corner. The errors from cycle 40 on, 16.5, 17.7 and 21.1 ps, were 10.8, 29.1 and 19.0 ps in the sign-off run of commit 6de7ee9. The preset now comes from tune runs with the reference placed as in the step run, and a leftover preset error anywhere within the 0.03 % tolerance can move this figure by about 20 ps, because the loop removes it only over some 150 reference cycles (doc/notes/loop-cpu-time.md). The model's own figure, 3.3 to 9.1 ps, was not traced against it further. In the sign-off run of commit 1db24ce, where the whole loop ran on transistors with the bank of commit 19dc713, the error from cycle 40 on was 3.3, 27.9 and 14.8 ps, the model within 4.11, 2.57 and 4.11 % and the power 7.39 mW at tt.

Supply power at ff is 10.003 mW, above 9 mW, where the specification sets its limit at the typical corner alone. Most of the rise over the first loop (4.29 mW at tt) is the ring's replica bias, enlarged for the jitter row. The attempts at the lock row are recorded in doc/notes/lock-attempts.md, and the split in doc/notes/loop-split-runs.md.

The lock transient at tt is shown below (doc/img/lock_transient.png, made by doc/plots/lock_transient.py from the settling run at tt of the sign-off run, extracted detector and pump, behavioural oscillator and dividers).

![Lock transient at tt](img/lock_transient.png)

### 5.1 Power-down

With CTRL.enable clear, whexa_ctrl holds bias_en, en, pump_en and hold low and div_rst high (section 3.2). The bias cell's outputs are then cut, so the pump, ring, converter and hold path have no bias. The pump's reference divider is switched off with its bias and the hold reference with hold (doc/notes/cp-divider-standby.md). ref_clk keeps running in power-down, because it clocks the logic and its registers. The detector's enable holds each input buffer's output high and node A of each channel low, so both channels sit reset with no path conducting (doc/notes/pfd-enable.md). The phase window's reference input is gated by en, and the dynamic nodes of the prescaler and counters are tied to a rail while the divider is held (doc/notes/divider-standby-ties.md). vctrl and vc1 float on the filter.

The standby bench (`standby`, benches/standby.py) runs the top netlist with each block on its own supply source, with every enable low, div_rst high, bypass low, band 0 and the reset divide ratio (P = 5, S = 0), and with ref_clk at 50 MHz through 50 ohm and the loop bench's output loads. It starts from the DC operating point, where nodes that no clock refreshes take the level that leakage gives them after a long stop, runs eight reference cycles and averages each block's supply current over the last four. The filter has no supply pin. The table gives its figures (development runs of `signoff sim signoff/whexa.toml standby --corner CORNER` on commit b6a9f59, extracted detector and pump, other blocks on their schematics). A figure below a few nA is leakage at the level of the simulator's tolerance, so it can come out negative.

| Block | tt (uA) | ss (uA) | ff (uA) |
|---|---|---|---|
| bias | 0.0000 | 0.0002 | 0.0000 |
| pfd | -0.0060 | 0.0153 | -0.0096 |
| cp | 0.0059 | 0.0447 | 0.0078 |
| phasewin | 0.0014 | 0.0120 | 0.0002 |
| vco | 0.0002 | 0.0032 | 0.0001 |
| cml2cmos | 0.0029 | 0.0219 | 0.0003 |
| prescaler | 0.0024 | 0.0181 | 0.0005 |
| counters | 0.0079 | 0.0675 | 0.0013 |
| Total, power_down (at most 10) | 0.0147 | 0.183 | 0.0006 |
| CPU time of the bench (s) | 18.5 | 18.0 | 23.1 |

power_down is met at every corner. Before the detector's enable and the divider's ties, the same bench gave 33.00, 20.89 and 130.87 uA, of which the detector drew 29.08, 16.93 and 60.68 uA with its up channel left fired by a reference edge, the phase window about 3.9 uA from its reference chain, and at ff the prescaler and counters 66.1 uA from dynamic nodes mid-rail (doc/notes/standby-floating-nodes.md).

## 6. Blocks

### 6.1 Bias

The bias cell is a beta multiplier with a 4:1 NMOS ratio and a 9.2 kOhm res_high_po, with a start-up branch and cascoded NMOS sinks on its three outputs. Its development bench (benches/bias_bench.py, schematic) gave ib_cp of 9.96, 9.88 and 10.17 uA at tt, ss and ff, and a start-up of 157, 170 and 129 ns from bias_en. The bias cell was not changed in this release.

### 6.2 Oscillator and converter

Each ring stage is an 8/0.15 um NMOS pair on a 24/0.5 um tail, loaded by a diode-connected pfet_01v8_lvt of 6/0.35 um beside an equal one whose gate is vctrl. Sixteen quarter-size replica units and their amplifier set the tails so that the low level of every stage equals vctrl. The replica's size holds down the flicker noise that it would otherwise put on the tails (doc/notes/vco-noise-attempts.md). Each of the six ring nodes carries a binary-weighted bank of cap_mim_m3_1 units of 2.85 um (2.85 x 2.85 um to 5.85 x 11.85 um) with switches of 1.6 to 12.8 um, and no fixed capacitor, because the drawn ring's wiring already loads band 0 (doc/notes/vco-band-plan.md). All six phases are ports of the cell. out_p and out_n drive the converter, and the other four load nothing until the strobe path is built.

#### 6.2.1 Layout

The ring is drawn by layout/vco.py, which reads every size from circuits/vco.spice when it runs, and is signed off alone in signoff/vco.toml. The six nodes form two cycles of three (n1p, n2n, out_p and n1n, n2p, out_n), and each cycle is drawn as a group of three slices. A slice holds its node's input device, loads, bank switches and pull-ups, with the bank's capacitors beside them. The capacitors' top plates are on the node and their bottom plates go straight to their switches. Each node's met1 track spans its own group only, and all six tracks have the same length, with two empty tracks between ring nodes. The stages' tails, the enable inverter, the bias input, the replica amplifier and the replica half cell follow the two groups. The ports are on the cell's bottom edge.

The table gives the cell's size and each node's extracted wiring capacitance, to ground and to every other net (layout/node_caps.py on the extraction of `make layout` at commit 6de7ee9). The six ring nodes agree within 2.80 %. A first floorplan, with the six tracks across the whole ring, gave about 52 fF a node, and the ring ran at 0.55 of its schematic in band 0 (doc/notes/layout-vco-ring-coupling.md, doc/notes/layout-vco-floorplan.md).

| Figure | Value |
|---|---|
| Cell size (um) | 406.1 x 34.2 |
| Wiring capacitance of n1p, n1n, n2p (fF) | 29.13, 28.83, 29.55 |
| Wiring capacitance of n2n, out_p, out_n (fF) | 28.79, 29.60, 29.24 |
| Wiring capacitance of vbn (fF) | 123.09 |

The drawn ring runs slower than its schematic by the factors below, each the extracted ring's frequency at the hold voltage over the schematic's. They come from development runs of `signoff sim` of a copy of signoff/vco.toml whose command adds `--factor`, once on the extracted ring and once with `--schematic`, bias, pump and converter on their schematics, on commit 7af0621 (compact floorplan, the bank of commit 19dc713, before its switches were halved). They were not run again on the present bank. The factor run compares the hold points alone, because on the bare schematic clk_div gave too few edges in band 0 at the window's fast end. Band 0 loses the most, since the wiring's 30 fF on each node is a large share of its load, while band 15 carries its whole bank.

| Point | tt | ss | ff |
|---|---|---|---|
| Hold voltage, schematic pump (V) | 0.8043 | 0.7931 | 0.8350 |
| Band 0, extracted and schematic (MHz) | 1636.2, 2884.9 | 1156.1, 1995.3 | 2347.2, 4512.3 |
| Band 0 factor | 0.567 | 0.579 | 0.520 |
| Band 15, extracted and schematic (MHz) | 434.1, 463.7 | 282.1, 298.2 | 687.4, 762.3 |
| Band 15 factor | 0.936 | 0.946 | 0.902 |

In the first floorplan, with the first bank and its 3.75 um fixed capacitor, band 0 at the hold voltage ran at 0.547, 0.568 and 0.496 of the schematic at tt, ss and ff, and band 15 at 0.800, 0.822 and 0.753 (commit 7cad70d).

![Ring layout](img/vco_layout.png)

#### 6.2.2 Bands

The bands bench (`bands`) runs the bias cell, the pump (for the hold voltage and the control window), the extracted ring, the converter and the prescaler. The bands, model and loop benches build the bias cell, ring and converter from one fixture (benches/kit.py) with the loads of the top (the prescaler and 10 fF on clk_div, four clkbuf_4 cells and 100 fF on clk_out), start the ring from a rising en, and take each band's frequency at the hold voltage over the same window, 24 to 44 ns after en. Each of them chooses the band for N through the logic's search of section 3.3. The bands bench measures every band at five points of the pump's control window, and starts every band from en at the window's fast end, at the hold voltage, three quarters of the way up and at the slow end. Its project row hold_coverage is the smaller of band 0's frequency at the hold voltage over 1200 MHz less one and one less band 15's over 800 MHz, and ring_start is the longest of those starts.

The table gives its figures from the sign-off run of commit 6de7ee9 (extracted ring, detector and pump).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Control window (V) | | 0.320 to 1.440 | 0.360 to 1.360 | 0.280 to 1.560 |
| Hold voltage (V) | | 0.8144 | 0.7998 | 0.8483 |
| Band 0 at the hold voltage (MHz) | | 1785.4 | 1275.5 | 2533.8 |
| Band 15 at the hold voltage (MHz) | | 475.3 | 312.3 | 746.5 |
| hold_coverage, smaller margin (%) | at least 5 | 40.59 | 6.29 | 6.69 |
| Lowest frequency in the window (MHz, range_low) | at most 800 | 175.6 | 159.2 | 224.4 |
| Highest frequency in the window (MHz, range_high) | at least 1200 | 3006.7 | 2100.2 | 4346.5 |
| Least overlap of adjacent bands (% of step, band_overlap) | at least 20 | 1013.8 | 954.8 | 1143.8 |
| Largest step between bands at the hold voltage (%) | | 14.02 | 14.63 | 13.47 |
| Points where the ring stops | | 18 | 20 | 16 |
| Longest start from en at the hold voltage (ns) | | 22.80 | 33.11 | 17.12 |
| Longest start from en, three quarters up (ns) | | 50.79 | 68.81 | 38.73 |
| ring_start, longest start from en (ns) | at most 50 | not given | not given | not given |
| Kvco/N at the hold point, N = 16 to 24 (MHz/V) | | 91.0 to 103.7 | 96.1 to 113.0 | 89.6 to 103.3 |
| CPU time (s) | | 1093 | 1049 | 1211 |

hold_coverage is met at every corner, with band 0 at ss (6.29 %) and band 15 at ff (6.69 %) the two ends that set it. Four attempts are recorded in doc/notes/vco-band-plan.md. The fourth, built here, halved the bank's switches (0.8 um a unit) and shrank its unit to 2.72 um, which raised band 0 at ss from 1148.9 to 1275.5 MHz at the hold voltage, because an open switch's junction loads the ring node through its capacitor. The noise estimate needs 400 steps a cycle with it (doc/notes/noise-kick-timestep.md), and the jitter at ss rose from 12.72 to 14.34 ps (section 7.2). The divider's margin does not hold band 0 down. The rate sweep of divider_limits reaches only 1.2 times the ring's fastest point, so its margin is a lower bound.

ring_start is not met. No band oscillates when started from en at the window's slow end at any corner, so the bench prints no figure, and from three quarters of the way up the slow bands take 42 to 76 ns. Near the top of the window the drawn ring has no full-swing cycle to start into. Band 0's small-signal loop gain falls under one above about 1.41 V at tt, and band 0 comes to rest even from a kicked state, while band 15 settles into an oscillation of about 23 MHz and 200 mV, so no start circuit can meet the row (doc/notes/vco-start-slow-end.md). A kick from a released park and a boost of vbn took the start three quarters up at ss to 56 ns and stopped the bench at ss -40 C (doc/notes/vco-start-kick.md). Both rows stand in signoff/pending.

The tuning curves are shown below (doc/img/tuning_curves.png, made by doc/plots/tuning_curves.py from the bands bench of the sign-off run of commit 6de7ee9, extracted ring and pump).

![Tuning curves](img/tuning_curves.png)

### 6.3 Detector and pump

The detector and pump are described in doc/pfdcp.md. Both are drawn (layout/pfd.py and layout/cp.py), and every bench of the synthesiser simulates their extracted netlists. The pfdcp bench runs the bias, detector, pump, filter and counters cells, with ref driven as in the loop and fb from the counters' own output stage. The table gives its figures on the extracted cells (pfdcp bench of `signoff run --release signoff/whexa.toml` in `.ci/run` on a clean clone of commit b6a9f59, whose `signoff run --release signoff/pfdcp.toml` ended SIGNOFF PASS with the same detector_gain at ff) beside those of the schematic before the cells were drawn (sign-off run of commit ff4a775). The detector's enable (section 5.1) lowered the gain departure from 18.49, 14.28 and 21.01 % in the sign-off run of commit 0c778ef, and moved the static error by less than 1.6 ps (doc/notes/pfd-enable.md).

| Figure | Limit | tt | ss | ff | tt, ss, ff on the schematic |
|---|---|---|---|---|---|
| Gain departure from its mean, 10 ps to 1 ns of both signs at three vctrl (%) | at most 25 | 16.06 | 12.96 | 19.31 | 12.14, 9.34, 14.28 |
| Static error, worst over the window and unequal slews (ps) | at most 150 | 33.70 | 36.37 | 32.96 | 16.63, 23.43, 19.53 |
| Wrong-sign cases over a whole period and at +-10 % frequency | 0 | 0 | 0 | 0 | 0, 0, 0 |
| Overlap of both switches at zero error (ps) | | 319.5 | 479.5 | 223.0 | 260, 371, 170 |
| Buffer threshold less one-shot peak (mV) | at least 0 | -969 | -923 | -980 | -775, -765, -737 |
| Control window (V) | | 0.30 to 1.47 | 0.35 to 1.38 | 0.27 to 1.57 | 0.26 to 1.53, 0.28 to 1.44, 0.23 to 1.63 |

Drawing the cells moved these rows as follows. The gain error rose by 6.4, 4.9 and 6.7 points and the worst static error by 15.9, 12.0 and 14.9 ps at tt, ss and ff. Of that rise, 1.0, 0.2 and 0.6 points of gain error came with the switch at the foot of the pump's reference divider (section 5.1), against the sign-off run of commit 31e5adc. Each edge of the detector's outputs couples charge through their wiring and the switches' gates into pc and nc; halving the steering switches and running pc and nc between grounded tracks took the gain error at tt from 33 to 22.5 % (doc/notes/layout-cp-detector-gain.md), and the smaller switches narrowed the top of the control window by about 50 mV. The extracted pump still loads the detector's outputs more than the schematic did, so the one-shot was a runt at ff and the gain error reached 27.5 % there. The detector's voltage divider was lengthened from 0.42/1.0 to 0.42/2.0 um, which brought ff to 20.4 % and raised the one-shot's peak by 106 to 224 mV; a later reset would also remove the runt but loses the edge 1 ns after the later input at ss (doc/notes/pfdcp-ff-gain-attempts.md, fourteen attempts). The reset loop of the detector was resized for its drawn wiring, which had doubled the overlap and lost that edge (doc/notes/pfdcp-drawn-reset-timing.md).

The reset one-shot is let through the phase buffer that follows node x, because a one-shot held below that buffer's threshold would leave a wide dead zone. A development deck (benches/deadzone.py, `make dead-zone`) drove node x of one channel at a time through 50 Ohm from a source with 60 ps edges, into the pump as the top wires it, with ref and fb held low and vctrl at the middle of the control window. A pulse counts as moving charge when it delivers at least Icp x 2 ps, 1 % of the charge of a 200 ps pulse at the full pump current. No pulse of 100 ps or less moved charge at any corner. The narrowest widths that did are given below (development run of `make dead-zone` on the extracted detector and pump, commit 263f070).

| Channel | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| up (pump's sink) | 176 | 206 | 151 |
| dn (pump's source) | 126 | 156 | 101 |

A one-shot held below the threshold would therefore lose every phase error below 100 to 200 ps, against the 10 ps that detector_gain needs, and pfd_one_shot is carried as out of reach ("PFD dead zone from a suppressed one-shot", section 2).

The cells' sizes and extracted wiring capacitance are listed below (the same run; the figures pfd.area_um2, cp.area_um2 and the wiring capacitance come from its report). The area is reported and is not a limit.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| pfd | 65.7 x 11.3 | 741 | 124.4 |
| cp | 164.1 x 237.7 | 39 018 | 1 652 |

![Detector layout](img/pfd_layout.png)

![Pump layout](img/cp_layout.png)

The ten mismatch samples at tt gave worst static errors of 31.0 to 142.5 ps on the extracted cells in the sign-off run of commit 0c778ef (19.9 to 79.7 ps in that of commit 31e5adc, 15.2 to 45.5 ps on the schematic of commit ff4a775). The worst, sample 6, is -142.5 ps at the bottom of the three vctrl points (0.417 V), where the same sample's gain departs 31.6 % from its mean, 8 ps inside the limit. The pump gained two devices since the earlier run (the divider's switch and its gate diode, section 5.1). Whether the larger figure comes from them or from a different draw of the samples was not analysed. The bench now finds the static error with unequal slews from errors of 0, +-50 and +-150 ps; with +-50 ps alone three samples of the drawn cells lay beyond the span and the bench stopped. The reset one-shot is not held below the buffer's threshold: three attempts at doing so either left a dead zone or missed detector_gain (doc/notes/pfdcp-one-shot-attempts.md), so the voltage divider only cuts the overlap as far as the gain row allows.

The hold bench (`hold`) charges both filter capacitors from 0 V through the hold path and gave 0.001, 0.001 and 0.004 mV from the hold voltage after 2 us at tt, ss and ff (0.006, 0.001 and 0.000 mV on the schematic). The spur bench (`spur`) locks the detector, pump and filter at 50 MHz with the static error placed, takes vctrl's ripple at fref over whole cycles and the ring's Kvco at 1.2 GHz, and gave -79.3, -78.6 and -81.1 dBc (-85.3, -83.5 and -82.4 dBc on the schematic); the longer overlap of the drawn detector and its larger static error raise the ripple. These are figures of a noiseless, mismatch-free run of the same `.ci/run`, so they bound only the deterministic ripple.

### 6.4 Divider

The divider benches count every one of the 11 legal P, S pairs on the ring and converter, at N x 50 MHz (`divider`) and at bands 15 and 0 at the hold voltage (`divider_limits`), and found no miss at tt, ss or ff (doc/divider.md; `.ci/run` of commit 31e5adc). fb's rising edge into the drawn detector is 63.8, 75.1 and 54.2 ps (20 to 80 %, pfdcp bench, same run) against the reference's 60 ps, and was 59.6, 70.4 and 50.3 ps into the schematic. The prescaler and counters drew 0.19 mW at 1 GHz at tt in that run.

A loop whose divider counts too many cycles slows fb, and the loop then drives the ring faster still, to the fast end of the pump's control window. A second bench (`divider_limits`, the same script with `--limits`, which also counts the search's extremes) therefore counts N = 16 and 24 in band 0 at that end (row divider_count_limits), the ring's fastest point, and then drives the converter with two sine waves at the ring's levels whose rate rises by 1 % every fb period, to find the highest rate at which the prescaler and counters count exactly (count_limit_mhz). The project row divider_margin requires that rate to lie at least 10 % above the ring's fastest point at every corner. The prescaler first reached only 8.4 % at ff, because its twelve clocked gates held clk_div's swing to 1.60 V of 1.89 V above 5 GHz. It now clocks its flip-flops through a skewed two-inverter buffer (3.0/0.7 and 5.0/2.5 um, doc/notes/divider-window-margin.md), which adds about 0.13 mW at 1 GHz. With a first inverter of 3.0/0.5 um the row was missed by 0.18 points at the crossing of ff, 105 C and 1.71 V, and with 3.0/0.7 um it is met at tt, ss, ff and every crossing (section 9). A limit given as "at least" means that both pairs counted every period up to the top of the sweep, 1.2 times the ring's fastest point. The table gives the figures from development runs of `signoff sim signoff/whexa.toml divider --corner X` on branch issue13-divider (divider, converter and ring on their schematics, extracted detector and pump).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ring's fastest point in the window, band 0 (MHz) | | 3149.9 | 2083.1 | 5051.8 |
| Highest rate counted exactly, worst of P = 4, S = 0 and P = 5, S = 4 (MHz) | | at least 3738.4 | at least 2469.7 | 5605.5 |
| Margin (%) | at least 10 | at least 18.68 | at least 18.56 | 10.96 |
| Count errors of 36 (33 at the target and extremes, 3 at the window's fast end) | 0 | 0 | 0 | 0 |
| fb rise into the drawn detector, 20 to 80 % (ps) | | 63.6 | 74.8 | 54.2 |
| Prescaler and counters at 1 GHz (mW) | | 0.320 | 0.298 | 0.347 |

The sign-off run of commit 0c778ef, whose single divider bench ran what the divider and divider_limits benches now run, gave the same ring, rate, margin and count figures as the table at every corner.

Before the buffer a sweep alone at ff, in steps of 0.5 %, counted exactly up to 5471 MHz (development run on the working tree). The bands bench, whose converter also drives the prescaler, gave the same range and overlap as in section 6.2 at tt, ss and ff with the buffered prescaler, within 0.2 MHz and 0.3 points (development runs of `signoff sim` on the same branch), and no missed converter edge. The bands bench at ff was run again with the 3.0/0.7 um inverter and moved no figure by more than 0.7 MHz, with no missed converter edge. The spur bench, which also runs the prescaler, gave -79.33 dBc at tt against -79.34 dBc with the 3.0/0.5 um inverter (development run of `signoff sim` on the same branch) and was not run again. The model and loop benches were not run with the buffered prescaler.

The count runs set their time step to a 25th of the fastest case's clock period, bounded at 36 ps, because at 25 steps a cycle band 15 at ss (277 MHz, a step of up to 144 ps) miscounted 5 of the 11 pairs on the drawn ring and at 100 steps a cycle none did (doc/notes/divider-count-limits-timestep.md). divider_limits runs its count at the window's fastest point with the sweep after it, and its counts in bands 15 and 0, at once after its scan. In the run of `.ci/run` on commit 1db24ce, divider_count and divider_count_limits gave no miscount at any corner on the drawn ring, and divider_margin was at least 18.60, 18.49 and 18.55 % at tt, ss and ff, both pairs counting every period up to the top of the sweep. The swallow-load fault gave 4 miscounts at every corner.

### 6.5 Phase window

The phase window (circuits/phasewin.spice) charges a capacitor through a res_high_po resistor during either detector pulse and sets a latch when the ramp crosses an inverter's threshold. The flag is held until just after the next rising edge of ref, so the logic's synchroniser sees it. Its bench (`phasewin`) gave a threshold of 2.75, 4.0 and 2.0 ns at tt, ss and ff, no set by pulses of 1 ns or less, and a release within two reference edges.

## 7. Model

The model's bench (`model`) measures, at each corner, the hold voltage, every band's frequency there, the pump's currents and control window, R, C1 and C2, and the detector's gain, and then runs the model (doc/model.md). For each N it gives every band the count that the band search makes at the hold voltage and applies the search's rule (section 3.3) to find the band kept and the other band of the last comparison. A window can hold one edge more or fewer than that count, so the chip can keep either band, and the loop is judged in both. Each of these cases gets its own lock point, Kvco and pump current. A band's lock points come from one run of the ring that steps vctrl through plateaus at most 30 mV apart around them, each measured over 8 cycles, and a parabola through the plateaus gives the vctrl of each case at N fref and, from its slope there, Kvco (doc/notes/model-cpu-time.md). A case whose lock point lies outside the control window fails the bandwidth and peaking rows. The table gives the rows' figures from the run of `.ci/run` on a clean clone of commit 5c1c7b5 (extracted detector, pump and ring, other blocks on their schematics). The jitter is estimated at ss only, the corner of its row.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least bandwidth over every N and band (MHz) | at least 1.5 | 2.497 | 2.276 | 2.509 |
| Greatest bandwidth over every N and band (MHz) | at most 4.0 | 3.153 | 3.238 | 3.175 |
| Greatest peaking (dB) | at most 2.0 | 0.249 | 0.345 | 0.311 |
| Integrated jitter, 10 kHz to 25 MHz, worst of N = 16, 20 and 24 (ps rms) | at most 15 at ss | | 14.308 | |
| Cold start to locked (us) | stretch, under 20 | 11.50 | 14.70 | 10.22 |
| Detector gain, fitted over +-300 ps | | 1.1096 | 1.1052 | 1.1104 |
| CPU time of the bench (s) | | 947.0 | 2370.1 | 1190.3 |

Every row is met at every corner. The neighbouring bands widen the spread of the bandwidth, because a faster band locks at a higher vctrl, where the ring's overdrive is smaller and Kvco/N larger. The extracted detector and pump raise the detector gain that the model measures, and the bandwidth with it, by 6 to 10 % over the schematic. Before the divider was lengthened the gain at ff was 1.21 and the greatest bandwidth 4.10 MHz, over its limit. The runt that caused both is described in doc/notes/pfdcp-ff-gain-attempts.md.

### 7.1 Bandwidth at each N

The tables below give the bandwidth and peaking at every N in both bands of the search's last comparison, with the count that the bench gives each band at the hold voltage, from the model bench of the sign-off run of commit 6de7ee9.

At tt:

| N | Kept band, count | Bandwidth (MHz) | Peaking (dB) | Other band, count | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|
| 16 | 8, 31 | 2.63 | 0.24 | 7, 34 | 3.12 | 0.22 |
| 17 | 7, 32 | 2.93 | 0.23 | 6, 35 | 3.11 | 0.22 |
| 18 | 6, 33 | 2.94 | 0.23 | 7, 31 | 2.74 | 0.24 |
| 19 | 6, 31 | 2.76 | 0.23 | 5, 35 | 3.08 | 0.22 |
| 20 | 5, 33 | 2.92 | 0.23 | 6, 30 | 2.58 | 0.24 |
| 21 | 5, 32 | 2.76 | 0.23 | 4, 34 | 2.95 | 0.23 |
| 22 | 4, 33 | 2.80 | 0.23 | 5, 30 | 2.60 | 0.24 |
| 23 | 4, 31 | 2.65 | 0.24 | 3, 37 | 3.17 | 0.22 |
| 24 | 4, 30 | 2.50 | 0.25 | 3, 35 | 3.03 | 0.22 |

At ss:

| N | Kept band, count | Bandwidth (MHz) | Peaking (dB) | Other band, count | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|
| 16 | 4, 31 | 2.72 | 0.20 | 3, 37 | 3.21 | 0.33 |
| 17 | 3, 34 | 3.06 | 0.26 | 4, 29 | 2.52 | 0.20 |
| 18 | 3, 33 | 2.90 | 0.21 | 4, 28 | 2.32 | 0.21 |
| 19 | 3, 31 | 2.75 | 0.20 | 2, 34 | 2.90 | 0.21 |
| 20 | 2, 32 | 2.75 | 0.20 | 1, 37 | 3.07 | 0.27 |
| 21 | 2, 31 | 2.59 | 0.20 | 1, 36 | 2.94 | 0.22 |
| 22 | 1, 34 | 2.80 | 0.20 | 2, 29 | 2.44 | 0.21 |
| 23 | 1, 32 | 2.66 | 0.20 | 0, 35 | 2.70 | 0.20 |
| 24 | 1, 31 | 2.52 | 0.20 | 0, 34 | 2.56 | 0.20 |

At ff:

| N | Kept band, count | Bandwidth (MHz) | Peaking (dB) | Other band, count | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|
| 16 | 13, 33 | 2.96 | 0.28 | 14, 31 | 2.77 | 0.29 |
| 17 | 12, 33 | 2.88 | 0.29 | 13, 31 | 2.75 | 0.29 |
| 18 | 12, 31 | 2.68 | 0.30 | 11, 34 | 2.98 | 0.28 |
| 19 | 11, 32 | 2.79 | 0.29 | 10, 34 | 2.93 | 0.28 |
| 20 | 10, 32 | 2.75 | 0.29 | 9, 35 | 2.99 | 0.28 |
| 21 | 9, 33 | 2.82 | 0.29 | 10, 31 | 2.59 | 0.31 |
| 22 | 9, 32 | 2.66 | 0.30 | 8, 34 | 2.81 | 0.29 |
| 23 | 8, 32 | 2.66 | 0.30 | 7, 37 | 3.18 | 0.27 |
| 24 | 8, 31 | 2.52 | 0.31 | 7, 35 | 3.03 | 0.28 |

### 7.2 Jitter

The jitter is estimated at N = 16, 20 and 24, each at the lock point of the band kept, and the row takes the worst. Sign-off estimates it at ss only. The table gives the ss figures from the run of `.ci/run` on commit 5c1c7b5, whose noise estimate takes 24 kicks in place of 32 (doc/notes/model-cpu-time.md), and from the sign-off run of commit 6de7ee9, beside those of the sign-off run of commit b6a9f59 on the bank of commit 19dc713. The tt and ff estimates of the sign-off run of commit 0c778ef, 10.80 and 10.38 ps, were made on the schematic ring and have not been made again.

| Run | N = 16 (ps rms) | N = 20 (ps rms) | N = 24 (ps rms) | Ring, replica, resistor, pump at N = 16 (ps) |
|---|---|---|---|---|
| Commit 5c1c7b5, ss, 24 kicks | 14.31 (band 4) | 14.03 (band 2) | 12.72 (band 1) | 12.4, 6.0, 3.6, 1.8 |
| Commit 6de7ee9, ss | 14.34 (band 4) | 14.00 (band 2) | 12.64 (band 1) | 12.4, 6.0, 3.5, 1.8 |
| Commit b6a9f59, ss | 13.11 | 12.62 | 12.48 | |

The narrower bank switches raised the ring's share, as their larger resistance leads one to expect, and leave the row 4.4 % of margin. The ring's flicker noise and the replica amplifier's share must fall for it to regain its margin.

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's noise comes from .noise at the cycle's bias points with the impulse sensitivity from charge kicks, and the pump's from .noise with both switches on, weighted by their overlap. The reference floor (-150 dBc/Hz) and the divider's and detector's 0.5 ps per edge are assumed, not simulated. The pump's overlap at zero error is measured at the N = 20 lock point and used for N = 16 and 24 too, since the pump gives 1.8 ps or less of the total at every corner. Phase noise by source at ss is shown below (doc/img/phase_noise_ss.png, made by doc/plots/phase_noise.py from a development run of benches/noise.py at ss on the working tree on top of commit 3c262f2, with the detector and pump extracted and the other blocks on their schematics, band 2 at vctrl 0.778 V, N = 20). That run estimates 13.13 ps, of which the ring gives 10.90, the replica-bias amplifier 6.05, the filter resistor 3.64 and the pump 1.91 ps. The model bench gives 12.57 ps at ss and N = 20 in the development run above, and gave 12.6 ps in the sign-off run of commit 31e5adc.

![Phase noise by source at ss](img/phase_noise_ss.png)

## 8. Runs and CPU time

Every figure above names its run. Each bench's CPU time is printed by the bench itself as cpu_s. A whole `signoff run --release signoff/whexa.toml` runs every bench at every corner on the extracted detector and pump, the pfdcp bench's ten mismatch samples and four planted faults (a pump mirror that halves Icp, drawn in the schematic and the layout alike and caught by bandwidth_low; a swallow-counter load bit on the wrong input, caught by divider_count; a DIV range check with the wrong bound and a lock timeout that allows a fourth try, both caught by logic_bench). `signoff run --release signoff/pfdcp.toml` checks DRC, LVS and extraction of both drawn cells, runs the pfdcp bench's gain mode on them at every corner, and plants the layout fault (the PMOS steering switches drawn at the NMOS ones' width, caught by LVS).

`.ci/run` on commit 137972e did not finish within the 7200 s that CI allows: in the sign-off run of commit 40e77c5 the spec group of signoff/whexa.toml alone took 76 minutes, and its faults were still running 26 minutes later. The model bench, which the pump mirror fault reruns at every corner after the spec group, now shares its band scan and each round of lock points among four ngspice processes run at once, and sweeps the pump beside the band scan; the noise bench runs its unkicked and kicked ring runs at once, and the loop bench shares its band scan the same way. `make signoff` starts the two release runs beside the synthesiser's (doc/notes/signoff-run-time-drawn-ring.md). `.ci/run` on a clean clone of commit 21c0f1f then ended with exit 0 after 4169 s (69.5 minutes).

`.ci/run` on a clean clone of commit 1db24ce, with an empty HOME, ended with exit 0 after 4542 s (75.7 minutes), and the loop bench at ff (51.0 minutes) set the spec group's length. The project's CI did not finish within its 7200 s on commit 9b1ec27, whose benches took 82 minutes here, so the whole run must stay well under an hour on this machine. The loop bench now makes the specification's two runs in place of the whole loop on transistors, at once (section 5, doc/notes/loop-split-runs.md). The bands bench runs the four runs of each band at once, the pfdcp bench runs its three charge runs at once, and signoff/pfdcp.toml runs it in a gain mode that measures only detector_gain. The noise estimate runs N = 16 and 24 at once after N = 20, with its plain ring run at 100 steps a cycle, and the divider bench's tuning curve reaches 0.24 V either side of the hold voltage (doc/notes/divider-target-curve.md).

`.ci/run` on a clean clone of commit 6de7ee9, with an empty HOME, ended with exit 0 after 4461 s (74.4 minutes) on 8 cores, and the project's CI did not finish the same design within its 7200 s later (commit c97d41a). The clamp on vctrl and the sequence bench would have added about 5 CPU hours (doc/notes/signoff-run-time-clamp.md). The model bench now takes its lock points from one plateau run a band (section 7), and the loop bench runs only the bands that the search counts, measures Kvco beside its first tune run and places its reference from its tune runs (section 5). Both run their ring and synthesiser decks on KLU. In development runs of `signoff sim` at tt on commit 01bc271 the model bench took 801.7 s of CPU, against 1275.2 s in the sign-off run of commit 6de7ee9, and the loop bench 1264.5 s, against 3236.2 s in a development run on the clamp's branch before the change.

`.ci/run` on a clean clone of commit 5c1c7b5, with an empty HOME, had not ended after 114 minutes on 8 cores, far over the 80 minutes that the CI machine allows, with its four faults still running. Its spec group took 6025 s, with every row met but ring_start and pfd_one_shot, both in signoff/pending. The bands bench took 50 to 52 minutes a corner and 2537 to 2897 s of CPU, over twice what the same bench gave on the same circuits in the sign-off run of commit 6de7ee9, which was not traced, and the pfdcp bench's thirteen runs 10 to 17 minutes each (doc/notes/signoff-run-time-bands-pfdcp.md).

`.ci/run` on a clean clone of commit 29c83da, with an empty HOME, ran its spec group in 4192 s (69.9 minutes), against 6025 s on commit 5c1c7b5. Under sign-off's start-up file every point of the pump's DC sweeps had needed dynamic gmin stepping, so the pump's static currents now come from a transient ramp of vctrl up and down, and every ngspice run holds one of eight machine-wide core slots, because up to 24 ngspice processes had shared the 8 cores (doc/notes/signoff-run-time-load.md). The bands bench sizes its runs so that none is repeated (doc/notes/signoff-run-time-bands-pfdcp.md), the pfdcp bench's mismatch samples measure only the static error (doc/notes/pfdcp-cpu-time.md), the model bench estimates the jitter of its three N at once (doc/notes/model-cpu-time.md), and the divider benches count shorter cases and split their band 15 and target counts (doc/notes/divider-cpu-time.md). In that run the phasewin bench at tt waited past its 5-minute guard for a core slot, so the spec group ended in error, and it was stopped before its faults had ended. The short benches' guards are now 15 minutes. `.ci/run` on a clean clone of commit dcf7179 had not ended when this was written.

The table gives each bench's wall time in the spec group of the run of commit 5c1c7b5, from its run folder's file times, and its CPU time where the bench prints cpu_s. `make tables` writes it.

<!-- tables: times -->
| Bench | Run | Wall (min) | CPU (s) |
|---|---|---|---|
| bands | ff | 51.8 | 2897 |
| bands | ss | 50.2 | 2546 |
| bands | tt | 52.7 | 2537 |
| divider | ff | 32.6 | 1535 |
| divider | ss | 24.8 | 1079 |
| divider | tt | 26.3 | 1187 |
| divider_limits | ff | 27.9 | 2649 |
| divider_limits | ss | 35.0 | 2888 |
| divider_limits | tt | 29.3 | 2534 |
| flow | tt | 11.8 | not printed |
| hold | ff | 0.1 | 3.5 |
| hold | ss | 0.1 | 2.9 |
| hold | tt | 0.1 | 3.2 |
| logic | tt | 0.8 | not printed |
| loop | ff | 40.7 | 1549.0 |
| loop | ss | 35.7 | 1352.7 |
| loop | tt | 36.3 | 1413.8 |
| model | ff | 11.1 | 1190.3 |
| model | ss | 35.8 | 2370.1 |
| model | tt | 13.7 | 947.0 |
| pfdcp | ff | 16.1 | not printed |
| pfdcp | ss | 13.4 | not printed |
| pfdcp | tt | 17.0 | not printed |
| pfdcp | tt_sample_1 | 13.5 | not printed |
| pfdcp | tt_sample_10 | 10.2 | not printed |
| pfdcp | tt_sample_2 | 14.3 | not printed |
| pfdcp | tt_sample_3 | 13.4 | not printed |
| pfdcp | tt_sample_4 | 12.6 | not printed |
| pfdcp | tt_sample_5 | 12.2 | not printed |
| pfdcp | tt_sample_6 | 12.0 | not printed |
| pfdcp | tt_sample_7 | 11.5 | not printed |
| pfdcp | tt_sample_8 | 11.5 | not printed |
| pfdcp | tt_sample_9 | 11.0 | not printed |
| phasewin | ff | 3.8 | not printed |
| phasewin | ss | 3.8 | not printed |
| phasewin | tt | 4.2 | not printed |
| spur | ff | 13.1 | not printed |
| spur | ss | 9.8 | not printed |
| spur | tt | 10.1 | not printed |
| standby | ff | 1.1 | 62.9 |
| standby | ss | 1.0 | 59.3 |
| standby | tt | 1.0 | 58.0 |
<!-- end of tables: times -->

## 9. Crossings

`make crossings` runs the bands, pfdcp, hold and divider benches once at each crossing of the specification's ranges, outside sign-off: ss at -40 C, ff at 105 C with 1.71 V, and tt with the passives high and with them low. It builds the layout first and, as sign-off does, simulates the extracted detector, pump and ring, with the other blocks on their schematics. The bands, pfdcp and hold figures come from the development run of `make crossings CROSSING_CORES=3` on commit 7af0621, and the divider figures from `make crossings CROSSING_CORES=4 BLOCK_BENCHES=divider` on commit 30dc77d, which simulates the same cells (doc/notes/crossings-drawn-ring.md). The table gives them.

| Figure | ss, -40 C | ff, 105 C, 1.71 V | tt, passives high | tt, passives low |
|---|---|---|---|---|
| Hold voltage (V) | 0.5428 | 0.9661 | 0.8266 | 0.7977 |
| Control window, bands bench (V) | 0.280 to 1.400 | 0.360 to 1.360 | 0.280 to 1.480 | 0.360 to 1.440 |
| Bands bench | ran | stopped in band 4 at the slow end | stopped in band 0 at the fast end | ran |
| Lowest, highest frequency in the window (MHz) | 121.0, 1989.8 | | | 173.9, 2649.3 |
| Band 0 and band 15 at the hold voltage (MHz) | 1496.4, 331.1 | | | 1669.8, 498.7 |
| hold_coverage (%) | 24.70 | | | 37.66 |
| Least band overlap (% of step) | 950.6 | | | 1093.2 |
| Longest start from en at the hold voltage and the fast end (ns) | 29.46, 24.73 | | | 20.00, 17.89 |
| Kvco/N at the hold point, N = 16 to 24 (MHz/V) | 77.9 to 90.0 | | | 86.6 to 94.3 |
| Detector gain departure (%) | 14.75 | 16.89 | 17.45 | 14.80 |
| Static error (ps) | 52.66 | 49.87 | 36.04 | 31.44 |
| Wrong-sign cases | 1 | 0 | 0 | 0 |
| Buffer threshold less one-shot peak (mV) | -914.4 | -880.1 | -969.4 | -969.4 |
| Hold settling error (mV) | 0.006 | 0.393 | 0.002 | 0.001 |
| Divider count errors of 36 | 0 | 0 | 0 | 0 |
| Divider margin over the ring's fastest point (%) | at least 18.66 | at least 18.63 | at least 18.55 | at least 18.77 |

Three crossings miss, and each stands in signoff/pending. At ff, 105 C and 1.71 V the bands bench stopped on band 4's start from en at the window's slow end, where the drawn ring has no full-swing cycle (section 6.2.2), because the ring kept growing slowly through the bench's three runs. At tt with the passives high the pump's window reaches 0.280 V, and band 0 started from en there does not run. At ss and -40 C the detector gave one wrong-sign case, +8.4 uA of pump current at a +19 ns error, 1 ns short of the reference period, so its linear range there ends between 15 and 19 ns. At ss and -40 C every band stopped when started from en anywhere in the window's top quarter, and at tt with the passives low at its slow end, as at the corners. The other figures of both crossings meet the corners' rows. pfd_one_shot misses at every crossing by about as much as at the corners (doc/notes/pfdcp-crossing-one-shot.md).

## 10. Open items

signoff/pending lists every row of the specification that is not met, with its reason and best figure, and the crossings that miss. Two rows of the specification stand there. pfd_one_shot is out of reach in the locked limits, which now name its three records as files (section 11). ring_start is not given at any corner (section 6.2.2), with three attempts recorded. Three crossings are listed as well (section 9): the bands bench at ff, 105 C and 1.71 V and at tt with the passives high, and the detector's sign at ss and -40 C, from development runs on the bank before the present one. hold_coverage is met at every corner.

divider_count_limits is met. It gave 5 miscounts in band 15 at the hold voltage at ss on the drawn ring before the count runs' time step was bounded at 36 ps, about 100 steps a cycle there (doc/notes/divider-count-limits-timestep.md, section 6.4).

The reset one-shot is not held below the phase buffer's threshold (pfd_one_shot, best margin -930 mV at ss). Three attempts on the voltage divider show that holding it there costs either a dead zone, wrong-sign cases or a detector gain error over 25 %, and a one-shot held under the threshold would leave a dead zone of 100 to 200 ps (section 6.3). The locked limits carry the row as out of reach. Both pump switches therefore conduct for about 200 to 460 ps at zero phase error, which the static error, jitter and spur rows include.

At every corner the drawn ring stops at the slow end of the pump's control window when it is enabled there, in every band (section 6.2.2), and at ss and -40 C the drawn ring stops in the whole top quarter (section 9). The drawn ring has no full-swing cycle at the window's slow end (doc/notes/vco-start-slow-end.md). The band search always enables the ring at the hold voltage, where the drawn ring starts within the times of section 6.2.2. A loop that drives vctrl into the top quarter after lock loses its fb edges, so the lock detector sees the slip and, with CTRL.auto_relock set, returns to HOLD, which restores the hold voltage (section 3). Without auto_relock the lock timeout returns to HOLD after 20.48 us, and after three tries the sequencer stops in FAILED with STATUS.lock_fail. Both recoveries were run in the logic bench with fb lost or stopped, not on transistors with a stopped ring.

The cold-start model (model/coldstart.py) follows the sequencer as far as lock and has no lock timeout or FAILED state. Every modelled start locks well inside the 20.48 us timeout, so its figures are unaffected, but it does not model a loop that never locks.

## 11. Release

The drawn ring is held to the release bars in every run of `make test` (signoff/vco.toml, DRC, LVS, extraction and range_high at tt, ss and ff). In the sign-off run of commit 6de7ee9 `signoff run --release signoff/vco.toml` ended SIGNOFF PASS, with range_high at 3097.1, 2171.9 and 4348.1 MHz at tt, ss and ff on the extracted ring. In the same run `signoff run --release signoff/pfdcp.toml` ended SIGNOFF PASS, with detector_gain at most 19.31 % (ff) in its gain mode.

The drawn detector and pump are held to the release bars in every run of `make test`. In the sign-off run of commit b6a9f59, whose make test ran both configurations at the release bars, `signoff run --release signoff/pfdcp.toml` ended SIGNOFF PASS (DRC, LVS, extraction, detector_gain at every corner and the layout fault caught), and `signoff run --release signoff/whexa.toml` ended SIGNOFF FAIL, its spec check ending in error on pfd_one_shot. Its spec group met 33 of its 34 rows, and pfd_one_shot, which the locked limits carry as out of reach, did not stand at the release: the command reported "there is no file analysis, doc/notes/pfdcp-dead-zone.md section 2" for the first of the row's three locked records, reading the words before its colon as a file name. Every other row, and each planted fault, passed in that run. That was an error of the locked file, which now names the three records as files (doc/notes/pfdcp-one-shot-attempts.md, doc/notes/pfdcp-ff-gain-attempts.md and doc/notes/pfdcp-dead-zone.md), and pfd_one_shot stands in signoff/pending as out of reach with its best figure. ring_start is still open, so make test runs signoff/whexa.toml without the release bars, and the synthesiser is not released.
