# Ring gain read low after a short start

## 1. Failure

The first Kvco runs of the spur bench counted the ring from 14 ns after en rose and stepped vctrl low, high and low by 15 mV. At ss in band 2 they gave 1798 MHz/V, and a second pair of steps in the same run gave a different answer, since the two low levels read 970.9 and 978.7 MHz.

## 2. Cause

The ring's frequency is still rising after start-up. A 160 ns run at ss with vctrl fixed climbed from 911 MHz in the first cycles to 979.3 MHz with a time constant of about 10 ns, and stayed within 0.01 % from about 70 ns. Averaging the two low levels cancels only a drift that is linear in time, and this one was not.

## 3. Fix

The gain run now counts from 70 ns after en, which gave 1988 MHz/V in the same case, with the two low levels within 0.03 %. The band search's runs start counting at 30 ns, where the remaining 0.3 % is a tenth of the smallest band step. Each step of vctrl is followed by 8 ns for the replica loop before counting.
