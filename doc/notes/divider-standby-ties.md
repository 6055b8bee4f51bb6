# Divider and phase window drawing current in power-down

## 1. Failure

With bias_en, en, pump_en and hold low, div_rst high and ref_clk running, the standby bench gave 18.355 uA in the prescaler and 47.789 uA in the counters at ff (-40 C), and 3.897, 3.811 and 4.042 uA in the phase window at tt, ss and ff (development runs of `signoff sim signoff/whexa.toml standby`, doc/notes/standby-floating-nodes.md).

## 2. Cause

clk_div is held low while en is low. In every TSPC flip-flop the third stage is then off, because its clocked NMOS is off and the precharged node above holds its PMOS off, so the output node floats. At ff and -40 C the DC solution left y1 to y3 of the prescaler and the q nodes of the counters' flip-flops near 1.1 V, and the gates that they drive conducted. The counters' reset is retimed on the prescaler's output, so with no clock edge while div_rst was high the retiming flip-flop floated too, and nothing ensured that the counters loaded P and S when the ring started again.

The phase window's reference chain ran at 50 MHz, since ref_clk keeps clocking the logic in power-down.

## 3. Fix

Each floating node is tied through a device that conducts only in the clock phase in which the node floats, so no tie fights its stage in operation.

- Prescaler. A new input en drives a small inverter, and an NMOS of 0.42 um gated by en_b sits beside the clocked NMOS of each third stage. While clk_buf is low the precharged node keeps the NMOS below it on, so y1 to y3 are pulled low, q2 is high and out is low.
- Counters. The flip-flop gains clear, an NMOS beside the clocked NMOS of the third stage, and set_b, two PMOS in series, one gated by clk. rst clears a, b and the fb flip-flop, so fb stays low, and sets the retiming flip-flop, so rs is high as soon as rst rises and the counters load on the first edge after rst falls, with or without an edge while rst was high. m is cleared or set to snz, the value that it loads, so mc keeps the loaded modulus while the ring runs with rst high, as in the divider bench.
- Phase window. A new input en replaces the first inverter of the reference chain with a two-input nand, so the chain stays still while en is low.

The prescaler is tied by en rather than div_rst. Its clock stops exactly when en is low, and it must keep clocking the counters while div_rst is high with the ring running, so that they load. whexa_ctrl drives div_rst as the complement of en in every state, so on the chip both ties act together.

The table gives the supply current of the three blocks before and after the ties (development runs of `signoff sim signoff/whexa.toml standby --corner CORNER`, before on the working tree on top of commit 4e975d3 and after on branch issue13-divstandby, schematics of these blocks).

| Block | tt before (uA) | tt after (uA) | ss before (uA) | ss after (uA) | ff before (uA) | ff after (uA) |
|---|---|---|---|---|---|---|
| phasewin | 3.897 | 0.0018 | 3.811 | 0.0035 | 4.042 | -0.0025 |
| prescaler | 0.0021 | 0.0024 | 0.0069 | 0.0181 | 18.355 | 0.0005 |
| counters | 0.0087 | 0.0079 | 0.0636 | 0.0675 | 47.789 | 0.0013 |

The detector still draws 29.079, 16.936 and 60.604 uA in the same runs, so power_down stays unmet at 29.101, 17.095 and 60.609 uA in all.

The ties add a drain junction to each tied node. The table gives the divider's rows after the ties (development runs of `signoff sim signoff/whexa.toml divider --corner CORNER` and `... divider_limits --corner CORNER` on branch issue13-divstandby), with the figures of doc/divider.md section 6 before them in parentheses.

| Corner | Count errors, target | Count errors, extremes and window | Limit, P = 4, S = 0 (MHz) | Limit, P = 5, S = 4 (MHz) | Margin (%) |
|---|---|---|---|---|---|
| tt | 0 (0) | 0 (0) | at least 3736.2 (3738.4) | at least 3745.2 (3746.6) | at least 18.62 (18.68) |
| ss | 0 (0) | 0 (0) | at least 2468.2 (2469.7) | at least 2475.0 (2476.0) | at least 18.49 (18.56) |
| ff | 0 (0) | 0 (0) | 5646.4 (5635.6) | 5601.1 (5605.5) | 10.87 (10.96) |

fb's rise time stayed at 63.6, 74.8 and 54.1 ps at tt, ss and ff, and the prescaler and counters drew 0.247 and 0.079 mW at tt at P = 4, S = 4 (0.242 and 0.078 mW before). The bands bench at ff gave the same range_low, range_high and band_overlap (284.2 MHz, 5071.8 MHz, 1580 %). The phase window bench gave the same thresholds as before, 2.75, 4.0 and 2.0 ns at tt, ss and ff, and its least release delay after a ref edge moved from 0.882, 1.254 and 0.656 ns to 0.879, 1.247 and 0.653 ns (development runs of `signoff sim signoff/whexa.toml phasewin` on commit a9fdcec and on this branch). The swallow-load fault, applied to a copy of the branch, still gave divider_count = 4 at tt.
