# Bias cell: slow, chattering start-up

## 1. Failure

With the start-up sense device as wide as four core units (W = 16 um), the outputs took about 600 ns to reach their final current after en rose at tt, and the start-up node toggled several times on the way.

## 2. Cause

The sense device overcame the pull-up (under 1 uA) when the core carried only about 0.1 uA. The start-up branch then released a loop that still had to regenerate from about a hundred nanoamperes, and at that current the loop charges the large gate capacitance on pg slowly.

## 3. Fix

The sense device is half of xmn1 (W = 2 um), so it releases the start-up only above about 1 uA of core current. The start-up time from en rising fell to about 200 ns at tt.
