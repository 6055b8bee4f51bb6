# Sequence bench: run time and time step

## 1. Failure

The first form of the sequence bench ran the whole top (detector, phase window and counters included) through BIAS and HOLD in one transient, with a step of at most 10 ps. At tt from a filter at 0 V it had not reached 1.3 us of the 3 us sequence after 27 minutes of CPU, and a run of BIAS alone with a step of at most 20 ps took over 6 minutes. The three corners would have added several hours of CPU to a sign-off run that must stay under 80 minutes on 8 cores.

## 2. Cause

Every time point of the top costs several milliseconds, whether or not the ring runs, and the step limit holds through BIAS, where nothing but ref_clk moves. The limit cannot be dropped in HOLD. With the step left to the truncation error alone, clk_div's periods scattered by 3 % where the criterion is 1 %. The table gives the spread of clk_div's periods on the ring fixture (tt, band 0, vctrl at 0.8 V, 50 to 150 ns after en, development runs).

| Largest step | 10 ps | 20 ps | 25 ps | 50 ps | 200 ps | 1 ns |
|---|---|---|---|---|---|---|
| Mean rate (MHz) | 1830.5 | 1824.3 | 1819.7 | 1804.8 | 1805.0 | 1805.7 |
| Spread of periods (%) | 0.09 | 0.29 | 0.36 | 3.69 | 3.04 | 3.19 |

## 3. Fix

The bench now runs BIAS and HOLD as two transients. BIAS runs on steps of up to 1 ns and hands vctrl and vc1 at its end to the HOLD run as initial conditions. The HOLD run starts from the operating point with bias_en high, and fails if any bias output (ib_cp, ib_vco, ib_buf) differs by more than 2 mV from its value at the end of BIAS. The first development run at tt gave 6 uV. The detector, phase window and counters are left out, because the pump is off and clk_div is taken ahead of the divider. The pump's switch inputs are tied at the detector's rest levels.

A HOLD step of at most 10 ps still cost about 44 CPU minutes a case at ss. The table of section 2 shows that above about 50 ps the step is set by the truncation error, and that the error moves single edges, not the rate. The rate is therefore judged over groups of 32 clk_div periods (about 25 ns), where an edge error of a few per cent of a period is about 0.2 % of the group, and HOLD runs on steps of at most 50 ps. At ss, with hold raised through BIAS, the start was 0.9572 us with steps of 25 ps and groups of 8 (3070 s of CPU for both cases) and 0.9653 us with steps of 50 ps and groups of 32 (2027 s), and the steady rate moved from 1272.5 to 1263.3 MHz (development runs of `signoff sim` on commit cdc0bb5 and its successor, extracted pump and ring).
