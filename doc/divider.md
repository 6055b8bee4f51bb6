# Divider: TSPC prescaler and pulse-swallow counters

## 1. Design

The feedback divider is a pulse-swallow divider. A dual-modulus prescaler divides the VCO clock by 4 or 5, and two counters clocked by its output set how many of every P prescaler periods are divided by 5. The feedback clock fb therefore has one rising edge every N = 4P + S VCO cycles. Every flip-flop is the true single-phase clock (TSPC) D flip-flop that "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.3) uses in its low-frequency counter. That design clocks its 4/5 stage with complementary-clocked flip-flops, which would need an inverted VCO clock here. The prescaler takes its divide-by-4 ring from the dynamic E-TSPC prescaler of "A jitter characteristic improved PLL with RC time constant circuit" (section 3.3.4), built with TSPC flip-flops and extended by a third flip-flop for divide by 5.

### 1.1 Prescaler

The prescaler contains three TSPC flip-flops. Each one registers the inverting gate built into its first stage, so the next-state logic adds no gate delay to the fastest loop. The state equations are given in the table below, where q2 is the complement of y2.

| Flip-flop | Next state | Function |
|---|---|---|
| 1 | y1 = nor(q2, y3) | feedback of the divide-by-4 ring |
| 2 | y2 = not(y1) | second stage of the ring |
| 3 | y3 = nor(y2, not mc) = q2 and mc | inserts the fifth state |

With mc low, flip-flop 3 stays clear and the first two form a divide-by-4 ring. With mc high, flip-flop 3 is set on the edge on which q2 falls and holds flip-flop 1 clear for one extra cycle. The output out is q2 inverted and buffered, so it rises on that same edge and is high for 2 of 4 or 3 of 5 input cycles.

The flip-flops are clocked from a two-inverter buffer (3.0/0.7 and 5.0/2.5 um), so clk presents 3.7 um of gate to the converter in place of the twelve clocked gates (16.5 um). With those gates on clk_div the converter's edge reached only 1.60 V of a 1.89 V supply at 5 GHz at ff, and the prescaler added a cycle above 5.47 GHz (doc/notes/divider-window-margin.md). The first inverter is skewed so that the internal clock's low phase is the longer, because the first stage of each flip-flop charges through three PMOS in series while the clock is low. Its NMOS is 0.7 um, because at 0.5 um the high phase, in which the second and third stages evaluate, was too short at ff, 105 C and 1.71 V.

### 1.2 Counters

The program counter a counts down from P to 1 and the swallow counter b from S to 0. Both are reloaded on the prescaler edge on which a = 1 (terminal count). Modulus control mc is registered and is high while b is not zero, so the first S periods after each reload are divided by 5. The feedback clock is registered too and is high while a is 2 or 1. Neither output passes through decode logic after its flip-flop, so neither carries decode ripple.

The prescaler samples mc on the edge that raises out. A value of mc set after one out edge therefore sets the length of the period that starts at the next out edge. The one-period shift is the same in every period, so each fb period still contains S periods of 5. The path from an out edge through the mc flip-flop to the prescaler's third flip-flop must settle within one prescaler period, four VCO cycles (3.3 ns at 1.2 GHz).

rst is retimed by a flip-flop on clk before it forces the reload. Released directly, it could fall just before an edge and leave some bits loaded and others counted. While rst is high the reload is forced on every edge and fb is low.

### 1.3 Power-down

In power-down en is low and rst high, and clk_div is held low, so the TSPC nodes would float. At ff and -40 C they settled mid-rail and the prescaler and counters drew 18.4 and 47.8 uA (doc/notes/divider-standby-ties.md). Each flip-flop's third-stage output is therefore tied to a rail while its clock is low, through a device that conducts only in the phase in which that node floats, so a tie never fights the stage. In the prescaler en ties y1 to y3 low, so out is low. In the counters rst clears a, b and the fb flip-flop, sets the retiming flip-flop and holds m at the value that it loads (high for S above 0), so mc keeps the loaded modulus when the ring runs with rst high. The retiming flip-flop is set as soon as rst rises, so the counters load on the first edge after rst falls even when no edge came while rst was high.

The prescaler is tied by en and not by rst, because its clock stops exactly when en is low, and it must keep clocking the counters while rst is high with the ring running, so that they load.

### 1.4 fb driver

fb drives the detector's input buffer, the fb_clk flip-flop of the logic and about 20 fF of route. It is driven from the fb flip-flop through a taper of three inverters (0.84/0.42, 2.0/1.0 and 4.4/2.2 um), sized so that its rising edge matches the reference's 60 ps (20 to 80 %). A CMOS driver's edge follows the corner while the reference's does not, so the taper centres the spread on 60 ps.

## 2. Ports

The prescaler has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | input | VCO clock, full-swing CMOS from the CML-to-CMOS converter |
| mc | input | modulus control, high for divide by 5 |
| en | input | ties the dynamic nodes low while low, active high, static CMOS |
| out | output | divided clock, rising on the edge that samples mc |

The counters have the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | input | prescaler out |
| p2, p1, p0 | input | program count P, static CMOS, MSB first |
| s2, s1, s0 | input | swallow count S, static CMOS, MSB first |
| rst | input | reset, active high, static CMOS, and ties the dynamic nodes while high |
| mc | output | modulus control to the prescaler |
| fb | output | feedback clock to the PFD and the fb_clk pin of the logic |

## 3. Division ratios

P must be 4 to 6, S must be 0 to 4 and no larger than P, and N must lie between 16 and 24. The register block refuses other pairs. The table lists the 11 legal pairs, every one of which the divider bench counts.

| N | 16 | 17 | 18 | 19 | 20 | 20 | 21 | 22 | 23 | 24 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| P | 4 | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 | 5 | 6 |
| S | 0 | 1 | 2 | 3 | 4 | 0 | 1 | 2 | 3 | 4 | 0 |

## 4. Timing

The timing edge of fb is its rising edge, which comes from the fb flip-flop through the three-stage driver. fb stays high for two of the P prescaler periods, so its duty cycle is 33 to 52 % depending on P and S. After rst falls, the first fb rising edge comes on the (P - 1)th prescaler edge after the first one that samples rst low, and every later edge follows exactly N input cycles after the one before.

p and s must only be changed while rst is high, because a change during counting has not been simulated.

## 5. Divider bench

The divider bench (benches/divider.py) runs in sign-off as two command benches with the same decks: divider (`--target`) counts at the target frequencies, and divider_limits (`--limits`) counts at the search's extremes and at the window's fast end and runs the rate sweep. The split keeps each bench short, and the planted swallow-load fault reruns only the first. It runs the bias cell, the ring and the CML-to-CMOS converter on transistors, so the prescaler is clocked by the converter's clk_div stage and never by an ideal source. The loads are those of the top: the detector's fb input, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF on fb, 10 fF on clk_div, and four sky130_fd_sc_hd__clkbuf_4 inputs with 100 fF on clk_out. bias_en is high from the operating point and en rises at 1 ns, as on the chip. vctrl comes from a source through 100 Ohm onto 6.2 pF, and every band, code and reset input from a source with 100 ps edges through 1 kOhm.

The hold voltage is taken from the pump's hold path at the corner (an operating point of bias and cp), and the control window from the pump's source and sink currents on a 40 mV grid, read from a ramp of vctrl up and down (benches/ramp.py), as the bands bench takes it. Each corner then has four sets of cases:

- target, N x 50 MHz for each pair, in the band nearest 1 GHz at the hold voltage, with vctrl set from that band's tuning curve and accepted only within 1 % of the target;
- slowest, band 15 at the hold voltage;
- fastest, band 0 at the hold voltage;
- window, band 0 at the fast end of the control window (its lowest vctrl), the ring's fastest point, at N = 16 and 24 (P, S = 4, 0; 5, 4; 6, 0).

Each set is one transient that steps through its pairs (all 11 in the first three), but band 15 and the target set are each split into three transients, run at once, each part waiting for the ring's start as the whole set did (doc/notes/divider-cpu-time.md). For each pair rst is raised, the code changes three VCO cycles later, and rst falls eight cycles after it rose, so a whole prescaler period passes after the change. Two whole fb periods from the first fb rising edge after the release are counted, each as the phase difference of its fb edges on the clk_div clock, rounded to whole cycles. Edges are not counted between fb edges, because fb's delay after clk_div can lie within a few ps of a whole clk_div period, where jitter alone would read N + 1 and then N - 1 (doc/notes/divider-crossing-count.md). The tuning run opens its first window at 16 ns, after the ring has settled. A case misses if it shows fewer than two periods, if either period differs from N, or if fb shows a runt pulse. count_errors is the number of missed cases out of 36, and each miss is printed by name.

The bench then finds the highest rate at which the prescaler and counters count exactly. The ring cannot run faster than its window allows, so the converter is driven instead by two antiphase sine waves through 100 Ohm, at the middle level and amplitude that the ring's outputs showed in the window cases. The rate starts at the ring's fastest point and rises by 1 % every fb period up to 1.2 times that point, at P = 4, S = 0 and then at P = 5, S = 4 (both moduli and both edges of mc), each after its own reset. Cycles are counted on the sine's own phase, so an edge that the converter loses counts against the divider, as it would on the ring. The count limit of a pair is the highest rate of an exact fb period before the first wrong one, and an fb edge missing for more than N + 1 cycles counts as a wrong period. count_limit_mhz is the lower of the two, and count_margin_pct is its margin over the ring's fastest point (ring_fastest_mhz). A pair that counts every period up to the top gives only a lower bound, which the bench says in a comment line. clk_div's rise time (20 to 80 %) is printed for the ring (clk_div_rise_ps_ring) and for the sine drive at the same rate (clk_div_rise_ps_sine), as a check that the sine drive gives the converter's own edge. Steps of 3 and 5 % per fb period gave miscounts at rates that steps of 0.5 % counted exactly, so the sweep moves in steps of 1 %. Outside sign-off, `--window` leaves out the cases at the target and at the search's extremes, which the window's fast end does not move, and runs the rest. The count runs use 25 time steps per VCO cycle, because they judge the order of edges. The tuning curve and the edges of fb are measured in one transient with a step of at most 5 ps, while the divider counts at N = 20.

The bench also prints the frequencies used, the target error, fb's 20 to 80 % rise time (fb_rise_ps), the power of the prescaler and the counters at P = 4, S = 4 and 1 GHz, and the CPU time of its ngspice runs.

## 6. Measured performance

All figures are from the divider, converter, ring and bias cell on their schematics with junction areas and the cw_* wire loads, and the detector and pump extracted from their layouts. Each row comes from a development run of `signoff sim signoff/whexa.toml divider --corner X` on branch issue13-divider, with the prescaler's clock buffer at 3.0/0.7 and 5.0/2.5 um. The project rows divider_count and divider_margin allow no miss and require at least 10 % of margin at every corner. The table gives the frequencies used and the misses.

| Corner | Hold voltage (V) | Target band | Target cases (MHz) | Target error (%) | Band 15 at hold (MHz) | Band 0 at hold (MHz) | Band 0 at the window's fast end (MHz) | Count errors |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.814 | 6 | 794.5 to 1194.8 | 0.69 | 578.1 to 578.2 | 1763 to 1766 | 3148 to 3150 at 0.320 V | 0 of 36 |
| ss, 1.71 V, 105 C | 0.800 | 2 | 794.7 to 1200.4 | 0.66 | 374.1 to 374.2 | 1190 to 1193 | 2080 to 2083 at 0.360 V | 0 of 36 |
| ff, 1.89 V, -40 C | 0.848 | 14 | 796.8 to 1192.5 | 0.66 | 946.8 to 947.1 | 2812 to 2815 | 5050 to 5052 at 0.280 V | 0 of 36 |

The next table gives the sweep's count limits against the ring's fastest point, with clk_div's rise time on the ring and on the sine drive at that point. A limit marked "at least" counted every period up to the top of the sweep.

| Corner | Ring's fastest point (MHz) | Limit, P = 4, S = 0 (MHz) | Limit, P = 5, S = 4 (MHz) | Margin (%) | clk_div rise, ring and sine (ps) |
|---|---|---|---|---|---|
| tt | 3149.9 | at least 3738.4 | at least 3746.6 | at least 18.68 | 38.1, 37.7 |
| ss | 2083.1 | at least 2469.7 | at least 2476.0 | at least 18.56 | 47.6, 46.9 |
| ff | 5051.8 | 5635.6 | 5605.5 | 10.96 | 31.1, 30.9 |

With the power-down ties (section 1.3) the same benches on branch issue13-divstandby gave no miss at any corner and a margin of at least 18.62 % at tt, at least 18.49 % at ss and 10.87 % at ff (doc/notes/divider-standby-ties.md).

Before the clock buffer, a sweep alone at ff (steps of 0.5 % from 5.2 GHz, development run on the working tree) counted exactly up to 5471 MHz at P = 4, S = 0 and 5477 MHz at P = 5, S = 4, a margin of 8.4 % over the same ring (doc/notes/divider-window-margin.md). The cases at the target and at the search's extremes gave no miss before the change either (`.ci/run` of commit 31e5adc).

The next table gives fb's rising edge into the drawn detector, the power at P = 4, S = 4 and 1 GHz, and the bench's ngspice CPU time, beside the figures that this section gave before the clock buffer, the window points and the sweep were added, with the detector and pump then on their schematics. Both were taken with other benches of the project running on the same cores.

| Corner | fb rise, 20 to 80 % (ps) | Prescaler power (mW) | Counters power (mW) | CPU time (s) | Before: fb rise (ps), prescaler (mW), CPU (s) |
|---|---|---|---|---|---|
| tt | 63.6 | 0.242 | 0.078 | 1460 | 59.6, 0.112, 640 |
| ss | 74.8 | 0.224 | 0.074 | 1374 | 70.4, 0.104, 583 |
| ff | 54.2 | 0.263 | 0.084 | 1731 | 50.3, 0.120, 689 |

The clock buffer adds about 0.13 mW at 1 GHz. The window points and the sweep add about 3 minutes at ff, and the bench as a whole now takes 23 to 29 minutes of one core a corner on the shared machine, over its budget (doc/notes/divider-bench-time.md).

Development runs of the window points and the sweep alone (python3 benches/divider.py --window with WHEXA_CORNER set) at the crossings gave the figures below. The counts at the target and at the search's extremes there are those of the earlier crossing runs (datasheet, section 9). The run at ff, 105 C and 1.71 V was made on a copy of the branch with the same prescaler. With a first inverter of 3.0/0.5 um it gave 3888.9 MHz there, a margin of 9.82 % (doc/notes/divider-window-margin.md).

| Crossing | Ring's fastest point (MHz) | Count limit (MHz) | Margin (%) | Count errors at the window's fast end |
|---|---|---|---|---|
| ss, -40 C | 2114.9 | at least 2508.5 | at least 18.61 | 0 of 3 |
| ff, 105 C, 1.71 V | 3541.2 | at least 4212.6 | at least 18.96 | 0 of 3 |
| tt, passives high | 3061.4 | at least 3626.2 | at least 18.45 | 0 of 3 |
| tt, passives low | 3233.1 | at least 3830.5 | at least 18.48 | 0 of 3 |

## 7. Integration

The following points apply where the divider is connected.

- clk must be full-swing CMOS from the converter's clk_div stage, which is how the bench drives it.
- rst is released synchronously to the prescaler output. The counters load on the first prescaler edge after rst falls, whether or not the VCO ran while rst was high.
- mc is active high (divide by 5) and fb is active high with the rising edge as its timing edge. Both are full-swing 1.8 V CMOS.
- The TSPC nodes are dynamic. They hold at the slowest band at the hold voltage at every corner, and the divider can lose its count if the clock stops while en is high and rst low. With en low and rst high they are tied.
- clk presents the clock buffer's 3.0/0.7 um inverter. The divider counts exactly at least 10 % above the ring's fastest point in the control window only with clk_div's driver and 10 fF of route as in the converter.
