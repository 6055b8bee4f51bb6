# Divider bench: band frequencies still moving after a band change

## 1. Failure

A first version of the divider bench scanned all 16 bands at the hold voltage in one transient, 1.5 ns after each band change, and set vctrl for each target from that scan. At tt the same scan with longer windows gave frequencies up to 1.4 % apart (band 9: 817 and 829 MHz), which is more than the 1 % that the target cases allow. A settling time of 3.5 ns still left 0.8 %.

## 2. Cause

A clear bit of the bank leaves its bottom plate on a weak pull-up of about 60 kOhm, so after a band change the plates, and with them the frequency, keep moving for far longer than the ring and its replica take. The scan also cost 34 to 47 s of CPU time for a single corner.

## 3. Fix

The target cases now stay in one band from time zero and step only vctrl, which the replica loop follows within nanoseconds. The band is the one nearest 1 GHz at the hold voltage, found from the two extreme bands by taking the period as linear in the band code. Its tuning curve is measured in its own transient at five control voltages, 80 mV apart around the hold voltage, with the band set from time zero. The extreme bands are still measured once after a band change, but only to place their count windows, which carry a 5 % margin. At tt the target cases then landed within 0.62 % of N x 50 MHz at the first attempt.
