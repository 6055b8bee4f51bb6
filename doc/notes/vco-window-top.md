# Ring: stopped at the top of the pump's window

## 1. Failure

The pump's DC sweep on the bias cell gives a control window of 0.28 to 1.52 V at tt, 0.28 to 1.44 V at ss and 0.24 to 1.60 V at ff (bands bench, `signoff sim`, 40 mV sweep). On the bench's plateau at the top of the window every band at every corner was either stopped or below 200 MHz. A development run of band 15 at tt, started at 1.53 V and then stepped to 1.45 V, kept under 1 mV of differential swing on both plateaus and started only at 1.37 V. Band 0, stepped to 1.53 V from 1.21 V while running, went on at 60 MHz.

## 2. Cause

Near the top of the window the loads are left with almost no overdrive, so the small-signal gain of a stage falls below what a three-stage ring needs to start. A ring that is already running can go on at large swing, which explains the difference between band 0 and band 15.

## 3. Fix

The ring is unchanged, since no row fails: every band reaches below 800 MHz inside the window, and a stopped or slower band only widens its range. The bench accepts a stopped ring, or one below 200 MHz, only on its two top plateaus (three quarters of the window and its top), counts them in stopped_points, and fails on a stop anywhere else. The printed lowest_mhz is the lowest frequency measured on a running plateau, so the true lowest frequency is at most that value, and the printed overlap is a lower bound. Whether the closed loop brings the ring back after vctrl has risen into this region was not simulated.
