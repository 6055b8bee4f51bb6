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

### 1.2 Counters

The program counter a counts down from P to 1 and the swallow counter b from S to 0. Both are reloaded on the prescaler edge on which a = 1 (terminal count). Modulus control mc is registered and is high while b is not zero, so the first S periods after each reload are divided by 5. The feedback clock is registered too and is high while a is 2 or 1. Neither output passes through decode logic after its flip-flop, so neither carries decode ripple.

The prescaler samples mc on the edge that raises out. A value of mc set after one out edge therefore sets the length of the period that starts at the next out edge. The one-period shift is the same in every period, so each fb period still contains S periods of 5. The path from an out edge through the mc flip-flop to the prescaler's third flip-flop must settle within one prescaler period, four VCO cycles (3.3 ns at 1.2 GHz).

rst is retimed by a flip-flop on clk before it forces the reload. Released directly, it could fall just before an edge and leave some bits loaded and others counted. While rst is high, a = P, b = S and fb is low.

### 1.3 fb driver

fb drives the detector's input buffer, the fb_clk flip-flop of the logic and about 20 fF of route. It is driven from the fb flip-flop through a taper of three inverters (0.84/0.42, 2.0/1.0 and 4.4/2.2 um), sized so that its rising edge matches the reference's 60 ps (20 to 80 %). A CMOS driver's edge follows the corner while the reference's does not, so the taper centres the spread on 60 ps.

## 2. Ports

The prescaler has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | input | VCO clock, full-swing CMOS from the CML-to-CMOS converter |
| mc | input | modulus control, high for divide by 5 |
| out | output | divided clock, rising on the edge that samples mc |

The counters have the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| clk | input | prescaler out |
| p2, p1, p0 | input | program count P, static CMOS, MSB first |
| s2, s1, s0 | input | swallow count S, static CMOS, MSB first |
| rst | input | reset, active high, static CMOS |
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

The divider bench (benches/divider.py) is the sign-off command bench divider. It runs the bias cell, the ring and the CML-to-CMOS converter on transistors, so the prescaler is clocked by the converter's clk_div stage and never by an ideal source. The loads are those of the top: the detector's fb input, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF on fb, 10 fF on clk_div, and four sky130_fd_sc_hd__clkbuf_4 inputs with 100 fF on clk_out. bias_en is high from the operating point and en rises at 1 ns, as on the chip. vctrl comes from a source through 100 Ohm onto 6.2 pF, and every band, code and reset input from a source with 100 ps edges through 1 kOhm.

The hold voltage is taken from the pump's hold path at the corner (an operating point of bias and cp). Each corner then has three frequencies:

- target, N x 50 MHz for each pair, in the band nearest 1 GHz at the hold voltage, with vctrl set from that band's tuning curve and accepted only within 1 % of the target;
- slowest, band 15 at the hold voltage;
- fastest, band 0 at the hold voltage.

Each frequency is one transient that steps through all 11 pairs. For each pair rst is raised, the code changes three VCO cycles later, and rst falls eleven cycles after it rose. Two whole fb periods from the first fb rising edge after the release are counted, each as the phase difference of its fb edges on the clk_div clock, rounded to whole cycles. Edges are not counted between fb edges, because fb's delay after clk_div can lie within a few ps of a whole clk_div period, where jitter alone would read N + 1 and then N - 1 (doc/notes/divider-crossing-count.md). The tuning run opens its first window at 16 ns, after the ring has settled. A case misses if it shows fewer than two periods, if either period differs from N, or if fb shows a runt pulse. count_errors is the number of missed cases out of 33, and each miss is printed by name. The count runs use 25 time steps per VCO cycle, because they judge the order of edges. The tuning curve and the edges of fb are measured in one transient with a step of at most 5 ps, while the divider counts at N = 20.

The bench also prints the frequencies used, the target error, fb's 20 to 80 % rise time (fb_rise_ps), the power of the prescaler and the counters at P = 4, S = 4 and 1 GHz, and the CPU time of its ngspice runs.

## 6. Measured performance

All figures are from the schematic with junction areas and the cw_* wire loads. The tt row comes from `signoff sim` of the divider bench with cp and pfd among its cells, and the ss and ff rows from development runs (python3 benches/divider.py with WHEXA_CORNER set). The project row divider_count allows no miss at any corner. The table gives the frequencies used and the misses.

| Corner | Hold voltage (V) | Target band | Target cases (MHz) | Target error (%) | Band 15 at hold (MHz) | Band 0 at hold (MHz) | Count errors |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.804 | 6 | 794.3 to 1195.8 | 0.72 | 594.2 | 1805 to 1808 | 0 of 33 |
| ss, 1.71 V, 105 C | 0.793 | 2 | 796.2 to 1202.9 | 0.47 | 381.5 | 1211 to 1214 | 0 of 33 |
| ff, 1.89 V, -40 C | 0.835 | 15 | 796.8 to 1192.5 | 0.63 | 979.1 | 2892 to 2895 | 0 of 33 |

The next table gives fb's rising edge, the power at P = 4, S = 4 and 1 GHz, and the bench's ngspice CPU time, which was taken with the other benches of the project running on the same cores.

| Corner | fb rise, 20 to 80 % (ps) | Prescaler power (mW) | Counters power (mW) | CPU time (s) |
|---|---|---|---|---|
| tt | 59.6 | 0.112 | 0.078 | 640 |
| ss | 70.4 | 0.104 | 0.074 | 583 |
| ff | 50.3 | 0.120 | 0.083 | 689 |

The reference's edges are 60 ps at every corner. The bench exceeds its budget of 3 minutes of one core per corner by a factor of two to four. Development runs at the crossings (ss at -40 C, ff at 105 C with 1.71 V) gave no miss in 33 cases each, with fb's edge at 76.1 ps at ss and -40 C.

## 7. Integration

The following points apply where the divider is connected.

- clk must be full-swing CMOS from the converter's clk_div stage, which is how the bench drives it.
- rst is synchronous to the prescaler output. The VCO must be running while rst is high, and rst must stay high for at least two prescaler periods to load the counters.
- mc is active high (divide by 5) and fb is active high with the rising edge as its timing edge. Both are full-swing 1.8 V CMOS.
- The TSPC nodes are dynamic. They hold at the slowest band at the hold voltage at every corner, and the divider can lose its count if the clock stops.
