# Model: the ring ran where the transistors stop

## 1. Failure

The time loop cut the pump's current to zero at the ends of its control window and kept the ring running there. A loop pushed to the window's end therefore sat still with fb running, and the logic bench's case of a manual band that cannot reach its target passed by checking that fb was pinned at 49.75 MHz at the window's foot. On transistors the pump keeps driving vctrl past its window with a falling current, and the drawn ring stops at the window's slow end in every band at tt, ss and ff.

## 2. Cause

The model stood for the pump's window by a hard limit, and the ring's frequency followed its linear overdrive law at every vctrl, since no stop points had been taken from the bands bench.

## 3. Fix

Outside the control window the model's pump gives the current of a DC sweep of the extracted pump at that vctrl. Each band's ring gives no fb edges at or beyond the vctrl at which the bands bench found it stopped or under its floor, which the bench now prints per band as bandNN_stop_v. The clamp on vctrl adds its own swept current, taken as the difference of sweeps with and without it. The case files carry the three tables with their runs. The manual band case now runs three tries to FAILED, and a new case holds a ring stopped at a fault's stop inside the clamp's window, with vctrl held by the clamp against the pump's sink, until the lock timeout. The model bench's cold start takes the same pump currents but has no stop points, since benches share no results. Its cold starts keep vctrl within 0.12 V of the hold voltage (model/coldstart.py on the typed corners, every N), so its figure does not move. The development run of `signoff sim signoff/whexa.toml model --corner tt` at commit 6d6544e, with the clamp on vctrl and the extracted detector, pump and ring, gave a cold start of 11.50 us, as the sign-off run of commit 6de7ee9 did.
