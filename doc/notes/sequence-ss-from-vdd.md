# Sequence bench: slow start at ss from a filter at vdd

## 1. Failure

At ss the sequence bench missed start_sequence (at most 1.5 us) with the filter starting at vdd. clk_div settled within 1 % of its steady rate 1.7018 us after the edge that enters HOLD, against 0.7076 us from a filter at 0 V (`signoff sim signoff/whexa.toml sequence --corner ss` on commit 286b6c0 with the clamp of branch issue21-clamp, extracted pump and ring).

## 2. Cause

The ring starts within 4 ns of en in both cases, but from vdd it has no edges of full swing until vctrl falls below about 1.3 V. The hold path then brings vctrl down slowly. The table gives vctrl and the rate of clk_div over the preceding 20 ns in the case from vdd (same run).

| Time after entry (us) | 0.3 | 0.5 | 0.8 | 1.0 | 1.2 | 1.5 | 1.8 | 2.0 |
|---|---|---|---|---|---|---|---|---|
| vctrl (V) | 1.473 | 1.221 | 0.968 | 0.908 | 0.882 | 0.828 | 0.804 | 0.800 |
| clk_div (MHz) | none | 326 | 865 | 1014 | 1078 | 1203 | 1265 | 1273 |

Raising en later does not help, because the rate follows vctrl and vctrl is still 28 mV above its final value at 1.5 us.

## 3. Fix

hold now rises with bias_en and stays high in FAILED (rtl/whexa_ctrl.sv), so the hold path works on the filter through BIAS as well. From vdd at ss vctrl is 1.139 V at the end of BIAS, and clk_div is within 1 % of its steady rate 0.957 us after the edge that enters HOLD, and 0.020 us from 0 V (development run of `signoff sim` of the sequence bench at ss on commit cdc0bb5, extracted pump and ring). The logic bench checks the new order at every entry to HOLD, and the fault logic_hold_order plants the old one.
