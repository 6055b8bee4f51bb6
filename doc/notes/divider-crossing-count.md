# Divider bench: false misses when fb lags clk_div by a whole cycle

## 1. Failure

A development run of the divider bench at the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors high) reported count_errors = 2. Both misses were in the fastest band at the hold voltage, 1530 MHz: P = 4, S = 3 counted 20 and 18 cycles for N = 19, and P = 4, S = 4 counted 21 and 19 for N = 20. The pattern of one cycle too many followed by one too few suggested a late fb edge or a late modulus decision.

## 2. Cause

The divider counted correctly. The fb edges of that run, read from its saved waveform, are spaced 12.397 to 12.410 ns apart at P = 4, S = 3, which is 19 clk_div periods of 652.8 ps within 7 ps. The delay from a clk_div rising edge to the fb rising edge (prescaler, fb flip-flop and driver) was 635 to 651 ps in that band, within 2 to 18 ps of one clk_div period. A few ps of jitter between cases therefore put some fb edges just after a clk_div edge and others just before it, and the bench, which counted the clk_div edges between consecutive fb edges, read N + 1 and then N - 1.

The same waveforms show how close the other corners came. The table gives the smallest distance between an fb rising edge and any clk_div rising edge in the fastest band.

| Corner | clk_div period (ps) | fb lag after the preceding clk_div edge (ps) | Nearest clk_div edge (ps) |
|---|---|---|---|
| tt | 561 to 566 | 455 to 467 | 93.9 |
| ss | 820 to 829 | 633 to 648 | 174.5 |
| ff | 344 to 347 | 26 to 39 | 25.7 |
| ss_cold | 648 to 659 | 1 to 650 | 0.8 |

## 3. Fix

The circuit is unchanged, so fb keeps its edge and its delay. The bench now places each fb edge on the clock by its phase, which is the index of the clk_div edge before it plus the fraction of that clk_div period already gone, and takes each period as the rounded phase difference. An fb edge that really moves by one cycle still gives N + 1 and N - 1, while jitter of a few ps no longer does. Tests cover an fb lag of a whole period with 2 ps of jitter in both directions and a true one-cycle shift of an fb edge in both directions.

Recounting the saved waveforms of the earlier development runs (tt, ss, ff, ss_cold and tt_rc_high, target, slowest and fastest) with the new measure gave no miss, and it changed no count except the two ss_cold cases, which became 19, 19 and 20, 20.

A new development run at ss_cold with the changed bench gave count_errors = 0, with the fastest band again at 1529.0 to 1531.7 MHz and fb edges again within 0.8 ps of a clk_div edge. fb_rise_ps stayed at 76.1.
