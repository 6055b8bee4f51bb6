# Whexa datasheet

## 1. Design

Whexa multiplies a 50 MHz reference by N = 16 to 24 (N = 4P + S) to give 0.8 to 1.2 GHz on SKY130 at 1.8 V. The detector is the precharged PFD with the modified inverter and voltage-divider transistors of "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.1.3), with identical input buffers on ref and fb. It drives a cascoded charge pump with current-steering switches, whose current is a reference voltage across a res_high_po resistor matched to the loop filter's. The filter is a series res_high_po and cap_mim_m3_1 zero with a shunt cap_mim_m3_1. The oscillator is a three-stage differential ring of source-coupled cells with symmetric loads and a replica-bias amplifier, with a 4-bit bank of switched MIM capacitors on each of its six outputs. A CML-to-CMOS converter drives the output and a TSPC pulse-swallow divider. A beta-multiplier cell biases every block.

The ring speeds up as vctrl falls, so the detector's up output (reference leading) drives the pump's sink and its dn output drives the source. Every block is a hand-written subcircuit in circuits/, and circuits/whexa.spice connects them. The control logic, whexa_ctrl, is described in doc/logic.md, the detector and pump in doc/pfdcp.md, the divider in doc/divider.md and the phase-domain model in doc/model.md.

## 2. Ports

The top subcircuit, whexa, has the following ports. The digital inputs are driven by whexa_ctrl.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_clk | input | 50 MHz reference |
| bias_en | input | enables the bias cell, high at least 1 us before en |
| en | input | enables the ring and the converter; the ring starts on its rising edge |
| pump_en | input | enables the charge pump |
| hold | input | drives vctrl and vc1 to the hold voltage |
| div_rst | input | holds the counters in reset with fb_clk low |
| bypass | input | selects ref_clk onto clk_out |
| band3 to band0 | input | band of the ring, band 0 the fastest |
| p2 to p0, s2 to s0 | input | program and swallow counts, N = 4P + S |
| clk_out | output | synthesised clock, drives four clkbuf_4 inputs and 100 fF |
| fb_clk | output | divided clock, to the control logic |
| phase_wide | output | high after a detector pulse longer than the phase window, to the control logic |

## 3. Start-up and modes

whexa_ctrl raises bias_en, waits 1 us, raises en, holds vctrl and vc1 at the hold voltage for 2 us, searches the band at that voltage from the most significant bit, counts the neighbouring band and keeps the nearer, and then releases hold and enables the pump. Lock is declared when the slip count of four 32-cycle windows moves by at most one edge and phase_wide stays low throughout. The register map, the start-up timing and the modes (normal, bypass, manual band, power-down, auto relock) are given in doc/logic.md, sections 3 to 7.

The hold voltage is one threshold-tracking Vgs of a pfet_01v8_lvt below 5/8 vdd, so the overdrive of the ring's lvt loads at the hold voltage, and with it Kvco/N = fref/Vov, stays nearly the same over corners. The search therefore starts every corner at the same loop gain.

## 4. Loop design point

The loop is sized from the oscillator gain measured at each corner, as Kvco/N = fref/Vov. The filter was chosen with the model over loop gains of 0.78 to 1.26 of nominal and R C of 0.74 to 1.33 (`python3 -m model.study`): R = 4.5 kOhm, C1 = 700 pF and C2 = 6.25 pF give 1.71 to 3.24 MHz of bandwidth, at most 0.40 dB of peaking and a phase margin of at least 59 degrees over that spread, with 22.4 ps left at cycle 40 after a 0.5 ns step at its worst. The table gives the loop's elements as measured by the loop bench at N = 20 in the band that the search takes at the hold voltage (`.ci/run` on a clean clone of commit 31e5adc (`signoff run signoff/whexa.toml`), extracted detector and pump, other blocks on their schematics).

| Quantity | tt | ss | ff |
|---|---|---|---|
| Hold voltage (V) | 0.814 | 0.800 | 0.848 |
| Band, preset vctrl (V) | 6, 0.8183 | 2, 0.7794 | 14, 0.8462 |
| Kvco/N at the lock point, 15 mV step (MHz/V) | 105.5 | 100.0 | 105.8 |
| Icp up, dn (uA) | 21.93, 21.93 | 17.66, 17.65 | 27.46, 27.50 |
| R (kOhm) | 4.499 | 5.307 | 3.765 |
| C1, C2 (pF) | 700.0, 6.27 | 785.4, 7.04 | 619.1, 5.55 |
| Detector gain, fitted over +-300 ps | 1.116 | 1.111 | 1.118 |
| Static error in the loop's own pairing (ps) | 8.7 | 5.2 | 14.2 |

The extracted pump raised the hold voltage by 7 to 13 mV over the schematic's (0.804, 0.793 and 0.835 V in the sign-off run of commit ff4a775), so at ff the search now takes band 14. The detector's static error at the lock point moved from -2.6 to -2.9 ps on the schematic to 5 to 14 ps on the extracted cells.

Kvco/N at the hold point of the band that the search takes for each N is printed by the bands bench. Over N = 16 to 24 it is 98.6 to 106.6 MHz/V at tt and 94.5 to 107.3 MHz/V at ss, within the 10 % share of the gain budget (the same run). At ff band 15 runs at 952.9 MHz at the hold voltage (model bench, same run), so N = 16 to 19 all fall in band 15, and N = 16 locks 16 % below the band's hold frequency with Kvco/N of 127.5 MHz/V (127.9 MHz/V, 23 % below, on the schematic). That is 28 % above nominal and outside the budget's 7 % share for the lock point within the band, although the model's bandwidth and peaking still meet their rows there. Covering 0.8 to 1.2 GHz at the hold voltage at every corner needs a bank span of about 3.6, where a 4-bit binary bank with steps of at most 14 % gives 3.1 (doc/notes/vco-ff-hold-coverage.md).

## 5. Closed loop

The loop bench (`loop`, benches/model.py --loop with benches/loop.py) runs the whole synthesiser on transistors at N = 20 (P = 4, S = 4), with the phase window and its flip-flop, four clkbuf_4 cells on clk_out and a flip-flop clock pin on fb_clk. It finds the hold voltage, scans every band there on the ring and converter (started by a rising en), takes the band nearest 1 GHz, and searches the preset of vctrl with the pump off until fb_clk is within 0.03 % of 50 MHz. It then presets C1 and C2, keeps the pump off for five reference cycles while the ring settles, and places the reference's crossing 0.5 ns ahead of the fb edge. The phase error is the raw time from the reference edge to the fb edge at the detector's inputs, with nothing subtracted, over 73 compared cycles. The same bench measures the model's parameters at that lock point and compares the model's step with the transistors'.

The table gives the loop bench's figures (`.ci/run` on a clean clone of commit 31e5adc (`signoff run signoff/whexa.toml`), extracted detector and pump, other blocks on their schematics) beside those of the sign-off run of commit ff4a775, with every block on its schematic. CPU time is the whole bench's, as it prints it (cpu_s), on one core.

| Figure | Limit | tt | ss | ff | tt, ss, ff on the schematic |
|---|---|---|---|---|---|
| Preset frequency error (%) | within 0.03 | -0.0005 | -0.0041 | 0.0177 | -0.029, -0.007, 0.005 |
| Error at the first compared edge (ps) | 450 to 550 | 500.6 | 500.1 | 501.7 | 499.8, 499.7, 498.8 |
| Largest error from cycle 40 on (ps) | at most 50 | 8.6 | 14.2 | 9.6 | 12.6, 7.1, 17.6 |
| Model's largest error from cycle 40 on (ps) | | 2.2 | 1.5 | 10.0 | 6.5, 7.2, 21.1 |
| Model against transistors, cycles 0 to 40 (% of step) | at most 20 | 3.62 | 4.55 | 3.52 | 2.39, 1.53, 2.83 |
| Cycles after cycle 40 | at least 20 | 32 | 32 | 32 | 32, 32, 32 |
| Supply power, last 20 cycles (mW) | at most 9 at tt | 7.15 | 5.45 | 10.08 | 7.13, 5.43, 10.59 |
| CPU time of the bench (s) | | 920 | 927 | 1047 | |

Supply power at ff is 10.08 mW, above 9 mW, where the specification sets its limit at the typical corner alone (7.15 mW). Most of the rise over the first loop (4.29 mW at tt) is the ring's replica bias, enlarged for the jitter row. On the schematic, the identical input buffers in the detector took the static error at the lock point from -20 to -27 ps to within 3 ps, and the larger C1 shortened the zero's tail, so the error from cycle 40 on was mostly that tail; on the extracted cells the detector's static error at the lock point is 5 to 14 ps (section 4). The attempts at this row are recorded in doc/notes/lock-attempts.md.

The lock transient at tt is shown below (doc/img/lock_transient.png, made by doc/plots/lock_transient.py from the loop run of the same `.ci/run`, extracted detector and pump).

![Lock transient at tt](img/lock_transient.png)

## 6. Blocks

### 6.1 Bias

The bias cell is a beta multiplier with a 4:1 NMOS ratio and a 9.2 kOhm res_high_po, with a start-up branch and cascoded NMOS sinks on its three outputs. Its development bench (benches/bias_bench.py, schematic) gave ib_cp of 9.96, 9.88 and 10.17 uA at tt, ss and ff, and a start-up of 157, 170 and 129 ns from bias_en. The bias cell was not changed in this release.

### 6.2 Oscillator and converter

Each ring stage is an 8/0.15 um NMOS pair on a 24/0.5 um tail, loaded by a diode-connected pfet_01v8_lvt of 6/0.35 um beside an equal one whose gate is vctrl. Sixteen quarter-size replica units and their amplifier set the tails so that the low level of every stage equals vctrl. The replica's size holds down the flicker noise that it would otherwise put on the tails (doc/notes/vco-noise-attempts.md). The bands bench (`bands`) runs the bias cell, the pump (for the hold voltage and the control window), the ring, the converter and the prescaler, with four clkbuf_4 cells and 100 fF on clk_out. Every band is started from a rising en and measured at five points of the pump's control window. The table gives its figures (`.ci/run` on a clean clone of commit 31e5adc (`signoff run signoff/whexa.toml`), extracted detector and pump, other blocks on their schematics; the bench uses the pump for the window) beside those of the sign-off run of commit ff4a775.

| Figure | tt | ss | ff | tt, ss, ff on the schematic |
|---|---|---|---|---|
| Control window (V) | 0.32 to 1.44 | 0.36 to 1.36 | 0.28 to 1.56 | 0.28 to 1.52, 0.28 to 1.44, 0.24 to 1.60 |
| Lowest frequency in the window (MHz) | 201.5 | 184.3 | 284.2 | 172.1, 156.1, 261.3 |
| Highest frequency in the window (MHz) | 3160.4 | 2087.2 | 5071.8 | 3257.4, 2236.3, 5192.0 |
| Least overlap of adjacent bands (% of step) | 1407 | 1252 | 1580 | 1596, 1444, 1658 |
| Longest start from en, every band (ns) | 43.4 | 57.5 | 31.6 | 53.8, 68.3, 34.5 |
| Kvco/N at the hold point, N = 16 to 24 (MHz/V) | 98.6 to 106.6 | 94.5 to 107.3 | 101.2 to 127.5 | |
| CPU time (s) | 306 | 303 | 394 | 309, 308, 407 |

The extracted pump's control window is 40 to 80 mV narrower at each end than the schematic's, partly from its halved steering switches, which raises the lowest frequency by 23 to 29 MHz and lowers the highest by 97 to 149 MHz; both ends keep a wide margin on their rows.

The tuning curves are shown below (doc/img/tuning_curves.png, made by doc/plots/tuning_curves.py from the bands runs of the same `.ci/run`, extracted pump).

![Tuning curves](img/tuning_curves.png)

### 6.3 Detector and pump

The detector and pump are described in doc/pfdcp.md. Both are drawn (layout/pfd.py and layout/cp.py), and every bench of the synthesiser simulates their extracted netlists. The pfdcp bench runs the bias, detector, pump, filter and counters cells, with ref driven as in the loop and fb from the counters' own output stage. The table gives its figures on the extracted cells (`signoff run signoff/pfdcp.toml` in `.ci/run` on a clean clone of commit 31e5adc, which ended SIGNOFF PASS) beside those of the schematic before the cells were drawn (sign-off run of commit ff4a775).

| Figure | Limit | tt | ss | ff | tt, ss, ff on the schematic |
|---|---|---|---|---|---|
| Gain departure from its mean, 10 ps to 1 ns of both signs at three vctrl (%) | at most 25 | 17.49 | 14.04 | 20.38 | 12.14, 9.34, 14.28 |
| Static error, worst over the window and unequal slews (ps) | at most 150 | 32.35 | 35.40 | 34.56 | 16.63, 23.43, 19.53 |
| Wrong-sign cases over a whole period and at +-10 % frequency | 0 | 0 | 0 | 0 | 0, 0, 0 |
| Overlap of both switches at zero error (ps) | | 306.0 | 457.5 | 214.5 | 260, 371, 170 |
| Buffer threshold less one-shot peak (mV) | at least 0 | -982 | -930 | -995 | -775, -765, -737 |
| Control window (V) | | 0.30 to 1.47 | 0.35 to 1.38 | 0.27 to 1.57 | 0.26 to 1.53, 0.28 to 1.44, 0.23 to 1.63 |

Drawing the cells moved these rows as follows. The gain error rose by 5.4, 4.7 and 6.1 points and the worst static error by 15.7, 12.0 and 15.0 ps at tt, ss and ff. Each edge of the detector's outputs couples charge through their wiring and the switches' gates into pc and nc; halving the steering switches and running pc and nc between grounded tracks took the gain error at tt from 33 to 22.5 % (doc/notes/layout-cp-detector-gain.md), and the smaller switches narrowed the top of the control window by about 50 mV. The extracted pump still loads the detector's outputs more than the schematic did, so the one-shot was a runt at ff and the gain error reached 27.5 % there. The detector's voltage divider was lengthened from 0.42/1.0 to 0.42/2.0 um, which brought ff to 20.4 % and raised the one-shot's peak by 106 to 224 mV; a later reset would also remove the runt but loses the edge 1 ns after the later input at ss (doc/notes/pfdcp-ff-gain-attempts.md, fourteen attempts). The reset loop of the detector was resized for its drawn wiring, which had doubled the overlap and lost that edge (doc/notes/pfdcp-drawn-reset-timing.md).

The cells' sizes and extracted wiring capacitance are listed below (the same run; the figures pfd.area_um2, cp.area_um2 and the wiring capacitance come from its report). The area is reported and is not a limit.

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| pfd | 56.3 x 10.9 | 613 | 98.5 |
| cp | 143.1 x 232.5 | 33 263 | 1 522 |

![Detector layout](img/pfd_layout.png)

![Pump layout](img/cp_layout.png)

The ten mismatch samples at tt gave worst static errors of 19.9 to 79.7 ps on the extracted cells (`signoff run signoff/whexa.toml` in the same `.ci/run`), against 15.2 to 45.5 ps on the schematic (commit ff4a775). The bench now finds the static error with unequal slews from errors of 0, +-50 and +-150 ps; with +-50 ps alone three samples of the drawn cells lay beyond the span and the bench stopped. The reset one-shot is not held below the buffer's threshold: three attempts at doing so either left a dead zone or missed detector_gain (doc/notes/pfdcp-one-shot-attempts.md), so the voltage divider only cuts the overlap as far as the gain row allows.

The hold bench (`hold`) charges both filter capacitors from 0 V through the hold path and gave 0.001, 0.001 and 0.004 mV from the hold voltage after 2 us at tt, ss and ff (0.006, 0.001 and 0.000 mV on the schematic). The spur bench (`spur`) locks the detector, pump and filter at 50 MHz with the static error placed, takes vctrl's ripple at fref over whole cycles and the ring's Kvco at 1.2 GHz, and gave -79.3, -78.6 and -81.1 dBc (-85.3, -83.5 and -82.4 dBc on the schematic); the longer overlap of the drawn detector and its larger static error raise the ripple. These are figures of a noiseless, mismatch-free run of the same `.ci/run`, so they bound only the deterministic ripple.

### 6.4 Divider

The divider bench (`divider`) counts every one of the 11 legal P, S pairs on the ring and converter, at N x 50 MHz and at bands 15 and 0 at the hold voltage, and found no miss at tt, ss or ff (doc/divider.md; `.ci/run` of commit 31e5adc). fb's rising edge into the drawn detector is 63.8, 75.1 and 54.2 ps (20 to 80 %, pfdcp bench, same run) against the reference's 60 ps, and was 59.6, 70.4 and 50.3 ps into the schematic. The prescaler and counters draw 0.19 mW at 1 GHz at tt.

### 6.5 Phase window

The phase window (circuits/phasewin.spice) charges a capacitor through a res_high_po resistor during either detector pulse and sets a latch when the ramp crosses an inverter's threshold. The flag is held until just after the next rising edge of ref, so the logic's synchroniser sees it. Its bench (`phasewin`) gave a threshold of 2.75, 4.0 and 2.0 ns at tt, ss and ff, no set by pulses of 1 ns or less, and a release within two reference edges.

## 7. Model

The model's bench (`model`) measures, at each corner, the hold voltage, every band's frequency there, the band that the search takes for each N, each lock point and its Kvco from a 15 mV step, the pump's currents, the detector's gain, R, C1 and C2, and the noise sources, and then runs the model (doc/model.md). The table gives its figures (`.ci/run` on a clean clone of commit 31e5adc, extracted detector and pump, other blocks on their schematics) beside those of the sign-off run of commit ff4a775, with every block on its schematic.

| Figure | Limit | tt | ss | ff | tt, ss, ff on the schematic |
|---|---|---|---|---|---|
| Least bandwidth over N = 16 to 24 (MHz) | at least 1.5 | 2.79 | 2.54 | 2.94 | 2.57, 2.40, 2.67 |
| Greatest bandwidth over N = 16 to 24 (MHz) | at most 4.0 | 3.01 | 2.90 | 3.72 | 2.77, 2.74, 3.49 |
| Greatest peaking (dB) | at most 2.0 | 0.23 | 0.21 | 0.28 | 0.25, 0.21, 0.30 |
| Integrated jitter, 10 kHz to 25 MHz, N = 20 (ps rms) | at most 15 at ss | 10.7 | 12.6 | 8.9 | 11.0, 12.8, 8.6 |
| Cold start to locked (us) | stretch, under 20 | 11.5 | 14.1 | 12.6 | 10.2, 12.8, 13.3 |
| Detector gain, fitted over +-300 ps | | 1.116 | 1.111 | 1.118 | |
| CPU time of the bench (s) | | 602 | 636 | 775 | 585, 573, 733 |

The extracted detector and pump raise the detector gain that the model measures, and the bandwidth with it, by 6 to 10 %. Before the divider was lengthened the gain at ff was 1.21 and the greatest bandwidth 4.10 MHz, over its limit; the runt that caused both is described in doc/notes/pfdcp-ff-gain-attempts.md.

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's noise comes from .noise at the cycle's bias points with the impulse sensitivity from charge kicks, and the pump's from .noise with both switches on, weighted by their overlap. The reference floor (-150 dBc/Hz) and the divider's and detector's 0.5 ps per edge are assumed, not simulated. Phase noise by source at ss is shown below (doc/img/phase_noise_ss.png, made by doc/plots/phase_noise.py from a development run of benches/noise.py on the circuits of commit ff4a775, with the detector and pump on their schematics, which gave 13.1 ps against that model bench's 12.8 ps; it was not drawn again for the extracted cells, where the model bench gives 12.6 ps).

![Phase noise by source at ss](img/phase_noise_ss.png)

## 8. Runs and CPU time

Every figure above names its run. Each bench's CPU time is printed by the bench itself as cpu_s. A whole `signoff run signoff/whexa.toml` runs every bench at every corner on the extracted detector and pump, the pfdcp bench's ten mismatch samples and three planted faults (a pump mirror that halves Icp, drawn in the schematic and the layout alike and caught by bandwidth_low; a swallow-counter load bit on the wrong input, caught by divider_count; a DIV range check with the wrong bound, caught by logic_bench). `signoff run signoff/pfdcp.toml` checks DRC, LVS and extraction of both drawn cells, runs the pfdcp bench on them at every corner, and plants the layout fault (the PMOS steering switches drawn at the NMOS ones' width, caught by LVS). The run of `.ci/run` on a clean clone of commit 31e5adc ended SIGNOFF PASS for pfdcp.toml and SIGNOFF OPEN for whexa.toml, with every failing item of the latter in signoff/pending. In whexa.toml its spec group took 2140 s on 8 cores and its three faults, each caught, another 1431 s; pfdcp.toml took about 5 minutes before it, so the whole `.ci/run` took about 69 minutes, over the 40 minutes budgeted in "Whexa architecture" (section 6). The table gives the CPU time that each bench prints (cpu_s) in that run; the pfdcp, spur and phasewin benches print none.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| bands | 306 | 303 | 394 |
| model | 602 | 636 | 775 |
| loop, whole bench | 920 | 927 | 1047 |
| divider | 628 | 620 | 781 |
| hold | 1.5 | 1.3 | 1.5 |

The divider and bands benches exceed their plan budgets of 3 and 5 minutes a corner (doc/notes/divider-bench-time.md, doc/notes/vco-bench-cpu.md).

## 9. Crossings

`make crossings` runs the bands, pfdcp, hold and divider benches once at ss and -40 C, at ff and 105 C with 1.71 V, and at tt with the passives high and with them low, outside sign-off. The table gives the development runs of commit ff4a775, with the detector and pump on their schematics; the crossings have not been run again on the drawn cells. The divider's figures at the first two crossings come from the same bench after its count by phase on the clock, which is the released bench; its first runs read a one-cycle ambiguity as two misses at ss and -40 C (doc/notes/divider-crossing-count.md).

| Figure | ss, -40 C | ff, 105 C, 1.71 V | tt, passives high | tt, passives low |
|---|---|---|---|---|
| Hold voltage (V) | 0.536 | 0.953 | 0.816 | 0.789 |
| Lowest, highest frequency in the window (MHz) | bench stopped | bench stopped | 158.4, 3163.6 | 213.0, 3443.4 |
| Least band overlap (%) | bench stopped | bench stopped | 1427 | 1611 |
| Detector gain departure (%) | 14.07 | 13.02 | 11.11 | 10.31 |
| Static error (ps) | 27.21 | 36.98 | 19.30 | 15.64 |
| Wrong-sign cases | 0 | 0 | 0 | 0 |
| Hold settling error (mV) | 0.011 | 0.009 | 0.007 | 0.005 |
| Divider count errors of 33 | 0 | 0 | 0 | 0 |

Two cases are open and stand in signoff/pending. At ff, 105 C and 1.71 V the replica loop leaves regulation at the bottom of the control window (0.32 V), the ring's tails enter triode, and band 6 keeps only 61 mV of swing, so the bands bench stops there (doc/notes/vco-crossing-bottom-start.md). At ss and -40 C the bands bench stops on its own sizing of the slow plateaus at the top of the window; a development run of a corrected bench measured 166.7 to 2204.1 MHz with at least 1219 % overlap, but that correction is not in the released bench.

## 10. Open items

signoff/pending lists every row of the specification that is not met or not built, with its reason. The reset one-shot is not held below the phase buffer's threshold (pfd_one_shot). The control logic has not been through the OpenROAD flow (logic_setup, logic_hold, logic_routed). Two crossings of process and temperature stop the bands bench (section 9).
