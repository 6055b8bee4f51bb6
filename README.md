# Whexa

Whexa is an integer-N clock synthesiser IP for the PHY of a wide stacked-memory interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 24 to give 0.8 to 1.2 GHz. A precharged phase-frequency detector with the variable pulse-height circuit drives a cascoded charge pump into a second-order passive filter. The filter voltage tunes a three-stage differential ring with symmetric loads, whose band is set by a 4-bit bank of switched MIM capacitors. A CML-to-CMOS converter feeds the output and a TSPC pulse-swallow divider (4/5 prescaler with program and swallow counters). SystemVerilog logic (whexa_ctrl) sequences the start-up, searches the band at the pump's hold voltage and watches lock, and a phase window beside the detector tells it when the phase error is large. Every analog block is a hand-written SPICE subcircuit on the PDK's devices.

```
            +-----+ up  +----+      +-----+ vctrl +--------------+   +----------+--> clk_out
ref_clk --->| pfd |---->| cp |----->| lpf |------>| vco (ring,   |-->| cml2cmos |
        +-->|     | dn  |    |<-hold|     |       | 16 bands)    |   |          |--+
        |   +-----+---->+----+      +-----+       +--------------+   +----------+  |
        |      |  fb_clk                                ^ band[3:0]                 |
        |   +--v-------+                                |                           |
        |   | phasewin |--> phase_wide       +----------+-----+   +-----------------v--+
        |   +----------+                    | counters (P,S) |<--| prescaler 4/5      |
        +-----------------------------------+----------------+   +--------------------+
     bias (beta multiplier) -> every block;  whexa_ctrl (SV): registers, sequencer, band search, lock
```

## Results

The run of `.ci/run` on a clean clone of commit dcf7179 with an empty HOME had not ended when this was written. The run of commit 29c83da before it ended its spec group in 4192 s with 32 of its 39 items passed. The items that did not pass were ring_start and pfd_one_shot, both in signoff/pending, and the five phase window rows at tt, whose bench waited past its 5-minute guard for a core slot and gave no figure; its faults were stopped before they ended (doc/datasheet.md section 8). `make tables` writes the tables of all three configurations from one run's spec/values.csv and report.json, and neither run had written the synthesiser's report, so the two tables below still give the sign-off run of `.ci/run` on a clean clone of commit 6de7ee9, on the same circuits. Every bench simulates the detector, pump and ring as extracted from their layouts, and the other blocks on their schematics with junction areas and estimated wire loads. The model rows come from the phase-domain model with parameters that the same bench measures at that corner, over every N from 16 to 24 in both bands of the search's last comparison. The jitter is estimated at ss only in sign-off, the corner of its row. The loop bench works at N = 20 after a 0.5 ns phase step from the band that the search keeps at the hold voltage. The whole loop on transistors took over 30 minutes a corner, so two runs stand in its place, as the specification allows: a settling run over 73 cycles with the oscillator and dividers behavioural, fitted to the ring's measured frequency and gain at that corner, and ten reference cycles on transistors alone.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low, lowest frequency in the window (MHz) | at most 800 | 175.6 | 159.2 | 224.4 | bands, extracted ring and pump (which sets the window) | met |
| range_high, highest frequency in the window (MHz) | at least 1200 | 3006.7 | 2100.2 | 4346.5 | bands, the same | met |
| band_overlap, least overlap of adjacent bands (% of step) | at least 20 | 1013.8 | 954.8 | 1143.8 | bands, the same | met |
| lock and lock_typical, error from cycle 40 (ps) | at most 50 | 10.8 | 29.1 | 19.0 | loop, settling run: extracted detector and pump, behavioural oscillator and dividers | met |
| lock_step, error at the first compared edge (ps) | 450 to 550 | 500.3 | 499.6 | 500.6 | loop, settling run | met |
| lock_hold, cycles after cycle 40 | at least 20 | 32 | 32 | 32 | loop, settling run | met |
| model_agreement, model against the settling run (% of step) | at most 20 | 3.83 | 4.12 | 3.43 | loop, model and settling run | met |
| power at 1.0 GHz (mW) | at most 9 at tt | 6.99 | | | loop, ten cycles on transistors alone, extracted detector, pump and ring | met |
| bandwidth_low, least -3 dB bandwidth over N and both compared bands (MHz) | at least 1.5 | 2.51 | 2.32 | 2.52 | model | met |
| bandwidth_high, greatest -3 dB bandwidth over N and both compared bands (MHz) | at most 4.0 | 3.17 | 3.22 | 3.18 | model | met |
| peaking over N and both compared bands (dB) | at most 2.0 | 0.25 | 0.33 | 0.31 | model | met |
| jitter, 10 kHz to 25 MHz, worst of N = 16, 20 and 24 (ps rms) | at most 15 at ss | | 14.34 | | model, estimate at ss only | met |
| cold_start, power-up to lock (us) | stretch, under 20 | 11.50 | 14.70 | 10.22 | model | met |
| detector_gain, departure from the mean gain (%) | at most 25 | 16.06 | 12.96 | 19.31 | pfdcp, extracted detector and pump | met |
| static_phase, over the window (ps) | at most 150 | 33.70 | 36.37 | 32.96 | pfdcp, extracted detector and pump | met |
| static_phase_mismatch, ten samples at tt (ps) | at most 150 | 81.70 | | | pfdcp, extracted detector and pump | met |
| pfd_one_shot, phase buffer's threshold less the one-shot's peak (mV) | at least 0 | -969.2 | -923.1 | -980.3 | pfdcp, extracted detector | out of reach |
| reference_spur (dBc) | at most -32 (stretch -35) | -79.32 | -78.34 | -81.06 | spur, extracted detector, pump and ring | met |
| logic_bench, failed checks | 0 | 0 | | | logic, RTL in Icarus | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | logic, RTL in Icarus | met |
| logic_setup, worst setup slack at the slow corner, 5 % derate (ns) | at least 0 | 0.804 | | | flow, routed logic | met |
| logic_hold, worst hold slack at the fast corner, 5 % derate (ns) | at least 0 | 0.088 | | | flow, routed logic | met |
| logic_routed, violations left by the detailed router | 0 | 0 | | | flow, routed logic | met |

The project adds rows of its own, each at every corner. The table gives them with their figures from the same run. "At least" marks a margin whose divider still counted exactly at the top of the rate sweep.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| detector_sign, cases of wrong-sign pump current over a whole period and at +-10 % frequency | 0 | 0 | 0 | 0 | met |
| hold_settling, distance from the hold voltage after 2 us (mV) | at most 1 | 0.001 | 0.001 | 0.004 | met |
| power_down, supply current with every enable low (uA) | at most 10 | 0.0150 | 0.182 | 0.0008 | met |
| hold_coverage, smaller margin of the bands at the hold voltage beyond 0.8 to 1.2 GHz (%) | at least 5 | 40.59 | 6.29 | 6.69 | met |
| ring_start, longest start of any band from en in the control window (ns) | at most 50 | not given | not given | not given | not met: no band starts at the window's slow end |
| divider_count, legal P, S pairs with a wrong count at the target | 0 | 0 | 0 | 0 | met |
| divider_count_limits, the same in bands 15 and 0 at the hold voltage, and N = 16 and 24 in band 0 at the window's fast end | 0 | 0 | 0 | 0 | met |
| divider_margin, highest exact count rate over the ring's fastest point in the window (%) | at least 10 | at least 18.43 | at least 18.56 | at least 18.43 | met |
| phase_window_low and phase_window_high, pulse width that sets phase_wide (ns) | 1.5 to 5 | 2.75 | 4.0 | 2.0 | met |
| phase_window_false, sets by pulses of at most 1 ns | 0 | 0 | 0 | 0 | met |
| loop_count, cycles of the run on transistors alone with other than 20 ring cycles | 0 | 0 | 0 | 0 | met |
| loop_correction, cycles of that run whose error over 25 ps grows away from zero | 0 | 0 | 0 | 0 | met |
| loop_agreement_transistors, model against that run over cycles 0 to 9 (% of step) | at most 20 | 3.80 | 2.35 | 3.58 | met |

<!-- tables: whexa -->
<!-- end of tables: whexa -->

pfd_one_shot is carried as out of reach in the locked limits: a one-shot held under the phase buffer's threshold would leave a dead zone of 100 to 200 ps (doc/datasheet.md section 6.3). divider_margin is the margin at the top of the rate sweep where the divider still counted exactly there, so the true margin is at least that.

The drawn detector and pump (signoff/pfdcp.toml) pass DRC in the kit's KLayout deck and Magic's rules, LVS and extraction, and their pfdcp bench, run in its gain mode, gives detector_gain on the extracted netlists. The pfd, with its enable, is 741 um2 with 124.4 fF of extracted wiring and the cp 39 018 um2 with 1 652 fF. The drawn ring (signoff/vco.toml) passes DRC, LVS and extraction, and its vco bench gives range_high on the extracted ring. It is 13 893 um2, with 28.8 to 29.6 fF of extracted wiring on each ring node, within 2.80 % of one another (doc/datasheet.md section 6.2.1). The two tables give their rows from the release runs beside the run of commit 5c1c7b5, written by `make tables`.

<!-- tables: pfdcp -->
`signoff run --release` of pfdcp ended SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| detector_gain, largest departure of detector-and-pump gain from its mean, phase errors 10 ps to 1 ns of both signs, extracted layout | at most 25 % | 16.18 | 12.96 | 19.31 | pfdcp bench, extracted detector and pump | met |
<!-- end of tables: pfdcp -->

<!-- tables: vco -->
`signoff run --release` of vco ended SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_high, highest frequency of the fastest band within the pump's control window, extracted layout | at least 1200 MHz | 3097.1 | 2171.9 | 4348.1 | vco bench, extracted ring | met |
<!-- end of tables: vco -->

Rows not met are listed in signoff/pending, which CI prints. Two rows of the specification stand there, with three crossings. The locked limits name the three records of pfd_one_shot as files, so that row stands at a release as out of reach, but ring_start is still open, so the synthesiser is not released (doc/datasheet.md section 11) and make test runs signoff/whexa.toml without the release bars. ring_start is not given, because the drawn ring has no full-swing cycle at the slow end of the control window, so no band starts from en there (doc/datasheet.md section 6.2.2, three attempts in doc/notes/vco-start-slow-end.md, doc/notes/vco-start-kick.md and doc/notes/vco-start-window-clamp.md). A clamp on vctrl that meets ring_start, the bench of the sequencer's start order, the manual band's lock timeout and the recovery runs on transistors are built on branch vctrl-clamp and held off main. The CPU time of the model, bands, loop and sequence benches was cut there by a factor of 1.5 to 3.7 a bench, but with the clamp the sign-off run would still take more than the CI machine's two hours, by an estimate from each bench's development run (doc/notes/signoff-run-time-clamp.md). hold_coverage is met at every corner since the bank's switches were halved. At the crossings the bands bench stops at ff, 105 C and 1.71 V and at tt with the passives high, and the detector gives one wrong-sign case at ss and -40 C (doc/datasheet.md section 9, development runs on the bank before this one).

The spec group of the run of commit 29c83da took 69.9 minutes on 8 cores, against 100.4 minutes on commit 5c1c7b5, with the pump's sweeps taken from a transient ramp, every ngspice run in one of eight machine-wide core slots and the bands, pfdcp, model and divider benches cut (doc/datasheet.md section 8, doc/notes/signoff-run-time-load.md). Its faults, which rerun the model and divider benches at every corner, were stopped before they ended, so the whole run's length was not measured, and with them it is expected to exceed the 80 minutes that the CI machine's two hours allow. The lock transient at tt is shown below (doc/img/lock_transient.png, made by doc/plots/lock_transient.py from the settling run at tt of the run of commit 5c1c7b5, extracted detector and pump, behavioural oscillator and dividers).

![Lock transient at tt](doc/img/lock_transient.png)

## Using the repository

The project needs ngspice, Icarus Verilog, yosys, Magic and netgen (through `signoff`), the OpenROAD flow scripts under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages in requirements.txt (cocotb and klayout among them), and the sign-off tool `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the Python packages and runs the loop bench at tt (the settling run and ten cycles on transistors alone), prints its table, and names in its last line and exit status any row that is not met |
| `make layout` | draws the detector, pump and ring (build/gds), extracts them with Magic and merges their parallel fingers (build/pex) |
| `make test` | the layout, unit tests, then `signoff run --release` of signoff/pfdcp.toml (the drawn detector and pump) and of signoff/vco.toml (the drawn ring), which are released, and `signoff run` of signoff/whexa.toml, over every corner, bench and fault |
| `CORNER=ss make loop` | the closed loop at another corner |
| `make loop-whole` | the whole loop on transistors over 73 compared cycles at CORNER, in place of the settling run and the ten cycles on transistors alone, outside sign-off (29 minutes at tt alone on the bank of commit 19dc713, doc/notes/signoff-run-time-drawn-ring.md) |
| `make flow` | the control logic through the OpenROAD flow on sky130hd, with its slack at the slow and fast corners and the router's violations |
| `make dead-zone` | the charge that pulses of 10 ps to 1 ns at the phase buffer's input move through the pump, at tt, ss and ff, outside sign-off |
| `make crossings` | each block's shortest bench at ss and -40 C, at ff and 105 C with 1.71 V, and at tt with the passives high and low, outside sign-off |
| `make plots` | the lock transient, tuning curves and routed logic picture from the last runs |
| `make loop-behavioural` | the development loop with behavioural stand-ins (benches/behavioural), outside sign-off |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block; whexa.spice connects them |
| layout/ | klayout.db scripts of the drawn detector, pump and ring, their device primitives, the finger merge of Magic's netlist, the ring nodes' capacitance sum and a layout picture script |
| rtl/ | the control logic whexa_ctrl and its package |
| flow/ | the OpenROAD flow of whexa_ctrl on sky130hd: its script (the bench flow), settings and constraints |
| model/ | the phase-domain model: linear loop, phase step, noise, time loop and cold start |
| benches/ | the sign-off benches (bands, pfdcp, hold, standby, divider and divider_limits, phasewin, spur, model and loop, logic, and vco for the drawn ring), the ring fixture and band search (kit.py), the dead-zone deck and their measuring code; the bench flow is flow/run.py |
| signoff/ | sign-off configurations of the synthesiser, of the drawn detector and pump and of the drawn ring, the locked limits and the pending list |
| doc/ | datasheet, block documents, design-review findings, notes of design failures, plots |
| tests/ | unit tests of the measuring code, the model and the netlist rules; the logic testbench; planted faults |
