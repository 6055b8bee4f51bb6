# Divider swap: prescaler before counters

The behavioural prescaler divides by 4 whatever its modulus input, and the behavioural counters divide by 5, which together make N = 20. The transistor counters set P = 4 and S = 4 and expect the prescaler to divide by 5 for S of its cycles, so a transistor counter behind the behavioural prescaler would divide by 16. The prescaler was therefore swapped first (the behavioural counters hold mc low, so it divides by 4) and the counters after it.

With bias, prescaler and counters on transistors and the rest behavioural, the loop locked at tt with 23 ps after cycle 40. The step run took 600 s of CPU.
