# Loop bench: undershoot from an unsettled ring

With the bank plates fixed, the transistor loop at tt still undershot to -96 ps after the step and was at 73 ps by cycle 40, recovering by under 1 ps a cycle. vctrl ended 0.3 mV above its preset, so the loop had to move C1 as well as remove the step. The preset came from fb cycles 2 to 4 of a pump-off run. In those cycles vctrl is still recovering from the 1 mV that the ring's start draws from C2, and the bank's bottom plates are still settling, so the ring ran about 0.04 % slower than it does once settled. A pump-off run of 400 ns showed the period steady within 0.005 % only from the fifth fb cycle on.

The bench now measures the preset frequency over fb cycles 5 to 7 and keeps the pump off for five reference cycles before the step instead of two. A search on the mean vctrl of each pump-off run instead of its preset was tried too. It moved the ss preset 0.65 mV away from the value the loop settled at and raised the ss error at cycle 40 from 16 ps to 139 ps, so it was dropped. The bank's pull-ups were also shortened to 0.42/2 um, about 60 kOhm, so that the plates settle in a few nanoseconds.
