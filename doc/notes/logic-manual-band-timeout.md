# Logic: a manual band could stay unlocked for good

## 1. Failure

With CTRL.manual_band set, a loop that did not reach lock stayed in TRACK for as long as it ran, with locked low and no other status. On the drawn ring this is more than a quiet status bit. The ring stops below the fast end of its running range (band 0 did not run at 0.28 V at tt with the passives high, datasheet section 9), and a stopped ring gives no fb edges, so the detector holds up and the pump drives vctrl further toward vss. Nothing in manual band brought vctrl back.

## 2. Cause

The lock timeout was gated off by manual_band, on the reasoning that a manual band has no search to repeat. The repeat also returns through HOLD, and HOLD drives vctrl and vc1 back to the hold voltage, which is what restarts a stopped ring.

## 3. Fix

The timeout now runs in manual band with the same 32 windows and three tries. A manual try goes from HOLD straight to TRACK in the written band, and the third timeout enters FAILED with STATUS.lock_fail set and cal_fail clear. The logic bench has two new cases. In the first, a manual band that stays under 1 GHz at every vctrl that the pump reaches times out three times and ends in FAILED, and locks once a reachable band is written and CTRL.restart is set. In the second, vctrl is thrown below the stop of a ring locked in manual band, and the timeout's repeat restores lock in the same band. With the RTL of commit f5e6127, whose timeout is gated off, both cases fail (4 failed checks in a development run of benches/logic.py on a copy of commit 8ed1b42 with that RTL).
