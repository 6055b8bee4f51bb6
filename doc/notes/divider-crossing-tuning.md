# Divider bench: first tuning point taken while the ring starts

## 1. Failure

A development run of the divider bench at the ff_hot crossing (ff, 1.71 V, 105 C) stopped with "target frequencies still 3.01 % off after 2 runs". The tuning curve of band 9 read 1419.4 MHz at 0.793 V and 1090.5 MHz at 0.873 V. The second target run, with vctrl corrected along that curve, still gave 1163.8 MHz for the two 1200 MHz cases (P = 5, S = 4 and P = 6, S = 0) and 1128.9 MHz for 1150 MHz. The other eight cases were within 0.52 %.

## 2. Cause

The first tuning point was measured while the ring was still starting. In every saved waveform of the earlier development runs (tt, ss_cold and ff_hot) the steady clk_div edges begin between 8.7 and 11.6 ns, and the first tuning window ran from 10 to 15 ns. At ff_hot the rate in that run fell from 1625 MHz in the nanosecond after 11 ns to 1256 MHz after 13 ns and 1238 MHz after 15 ns, so the window's mean of 1419.4 MHz was about 15 % high. The segment of the curve from 0.793 to 0.873 V then showed a slope of -4.1 GHz/V where the ring has about -1.9 GHz/V. This put the first-pass vctrl for 1200 MHz too high, and the correction along the same slope recovered less than half of the error. At ss_cold the same start raised the first point by only 0.3 % (1266.9 against 1263.5 MHz), so the targets met the 1 % tolerance there.

## 3. Fix

The first window of the tuning run now opens at 16 ns instead of 10 ns, and every later window still opens 3 ns after its vctrl step. The scan of the extreme bands keeps the 10 ns start, because its figures only place the count windows, which carry a 5 % margin. The table gives the development runs with the change (python3 benches/divider.py with WHEXA_CORNER set, schematic).

| Corner | First tuning point | Target error (%) | Count errors |
|---|---|---|---|
| ff_hot | 0.793 V, 1239.6 MHz | 0.548 | 0 of 33 |
| ss_cold | 0.376 V, 1263.5 MHz | 0.310 | 0 of 33 |
