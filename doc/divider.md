# Divider: TSPC prescaler and pulse-swallow counters

## 1. Design

The feedback divider is a pulse-swallow divider. A dual-modulus prescaler divides the VCO clock by 4 or 5, and two counters clocked by its output set how many of every P prescaler periods are divided by 5. The feedback clock fb therefore has one rising edge every N = 4P + S VCO cycles. Every flip-flop is the true single-phase clock (TSPC) D flip-flop that "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.3) uses in its low-frequency counter. That design clocks its 4/5 stage with complementary-clocked flip-flops, which would need an inverted VCO clock here. The prescaler takes its divide-by-4 ring from the dynamic E-TSPC prescaler of "A jitter characteristic improved PLL with RC time constant circuit" (section 3.3.4), built with TSPC flip-flops and extended by a third flip-flop for divide by 5.

### 1.1 Prescaler

The prescaler contains three TSPC flip-flops. Each one registers the inverting gate built into its first stage, so the next-state logic adds no gate delay to the 2.6 GHz loop. The state equations are given in the table below, where q2 is the complement of y2.

| Flip-flop | Next state | Function |
|---|---|---|
| 1 | y1 = nor(q2, y3) | feedback of the divide-by-4 ring |
| 2 | y2 = not(y1) | second stage of the ring |
| 3 | y3 = nor(y2, not mc) = q2 and mc | inserts the fifth state |

With mc low, flip-flop 3 stays clear and the first two form a divide-by-4 ring. With mc high, flip-flop 3 is set on the edge on which q2 falls and holds flip-flop 1 clear for one extra cycle. The output out is q2 inverted and buffered, so it rises on that same edge and is high for 2 of 4 or 3 of 5 input cycles.

### 1.2 Counters

The program counter a counts down from P to 1 and the swallow counter b from S to 0. Both are reloaded on the prescaler edge on which a = 1 (terminal count). Modulus control mc is registered and is high while b is not zero, so the first S periods after each reload are divided by 5. The feedback clock is registered too and is high while a is 2 or 1. Neither output passes through decode logic after its flip-flop, so neither carries decode ripple.

The prescaler samples mc on the edge that raises out. A value of mc set after one out edge therefore sets the length of the period that starts at the next out edge. The one-period shift is the same in every period, so each fb period still contains S periods of 5.

rst is retimed by a flip-flop on clk before it forces the reload. Released directly, it could fall just before an edge and leave some bits loaded and others counted. While rst is high, a = P, b = S and fb is low.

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

P must be 4 to 6, S must be 0 to 4 and no larger than P, and N must lie between 16 and 24. The register block refuses other pairs. The table gives the pairs measured by the divider bench.

| N | 16 | 17 | 18 | 19 | 20 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|
| P | 4 | 4 | 4 | 4 | 4 | 5 | 5 | 5 | 5 | 6 |
| S | 0 | 1 | 2 | 3 | 4 | 0 | 1 | 2 | 3 | 0 |

## 4. Timing

The timing edge of fb is its rising edge, which comes from the fb flip-flop through one inverter. fb stays high for two of the P prescaler periods, so its duty cycle is 33 to 52 % depending on P and S. After rst falls, the first fb rising edge comes on the (P - 1)th prescaler edge after the first one that samples rst low, and every later edge follows exactly N input cycles after the one before.

p and s must only be changed while rst is high, because a change during counting has not been simulated.

## 5. Measured performance

The figures come from the divider bench (benches/divider_bench.py) on the schematic, with junction areas and the cw_* wire loads. The clock is a pulse source with 50 ps edges through 100 ohm into an inverter pair sized as the converter's clk_div stage (2.0/1.0 um and 4.0/2.0 um), and fb is loaded with 27 fF (PFD input, fb_clk pin and wire). Each of the ten cases of section 3 was run at 0.4 GHz and 2.6 GHz and counted over at least six fb periods after reset. The delay is taken from the clock edge that launched the prescaler edge ahead of the fb edge. Power is the average supply power over whole fb periods at 1 GHz, P = 4, S = 4.

| Corner | Count errors | fb duty (%) | Clock to fb delay (ps) | Prescaler power (mW) | Counters power (mW) |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0 in 126 periods | 32.6 to 52.5 | 445 to 475 | 0.113 | 0.076 |
| ss, 1.71 V, 105 C | 0 in 126 periods | 32.5 to 52.4 | 572 to 605 | 0.105 | 0.071 |
| ff, 1.89 V, -40 C | 0 in 127 periods | 32.7 to 52.5 | 350 to 386 | 0.120 | 0.081 |

The ss and ff rows were run before the driver was matched to the converter, with a stronger last stage (6.0/3.0 um), and so were the crossings of section 5.1. With the converter's sizes, the ss corner was run again at 2.6 GHz (section 5.1). The power of both blocks together is under 0.21 mW at every corner, against budgets of 1.0 mW for the prescaler and 0.5 mW for the counters at the typical corner.

The delay varies with the division ratio by up to about 40 ps but varies by less than 0.5 ps between the fb edges of one run. A glitch check on out and fb (a mid-swing crossing that turns back before 20 % or 80 % of the supply) found none.

### 5.1 Corner crossings

Two crossings that the specification's ranges allow were run outside the bench, with the bench's own deck and measures and all ten cases at one frequency. The ss corner at 2.6 GHz was run the same way with the converter's driver sizes. The table gives the results.

| Crossing | Frequency | Count errors | Clock to fb delay (ps) |
|---|---|---|---|
| ff, 1.71 V, 105 C (leakage) | 0.4 GHz | 0 in 60 periods | 443 to 451 |
| ss, 1.71 V, -40 C (speed) | 2.6 GHz | 0 in 60 periods | 584 to 594 |
| ss, 1.71 V, 105 C, converter's driver | 2.6 GHz | 0 in 60 periods | 577 to 589 |

At the fast, hot, low-supply crossing the case P = 6, S = 0 also counted correctly at 0.1 GHz, so the dynamic nodes hold for at least four times the slowest required period.

## 6. Integration

The following points apply where the divider is connected.

- clk must be full-swing CMOS. The bench drove it with a duty cycle near 50 % and the edges of the inverter pair of section 5, and other duty cycles or slower edges have not been run.
- rst is synchronous to the prescaler output. The VCO must be running while rst is high, and rst must stay high for at least two prescaler periods to load the counters.
- mc is active high (divide by 5) and fb is active high with the rising edge as its timing edge. Both are full-swing 1.8 V CMOS.
- The TSPC nodes are dynamic. They hold at 0.4 GHz input at every corner and at the fast, hot, low-supply crossing. The divider must not be clocked more slowly than that, and it can lose its count if the clock stops.
