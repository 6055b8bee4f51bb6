# Noise estimate: time step too small at a kick's breakpoint

## 1. Failure

With the bank of half-width switches (doc/notes/vco-band-plan.md section 7), the model bench at ss stopped in the noise estimate of N = 16 (band 4, vctrl 0.789 V). Both ring runs of that point, the kicked one and the unkicked one, stopped at 129.94 ns with "Timestep too small", each naming another node (vband3, the bias cell's enable, a converter device). The bench's largest step was a 200th of the 1.25 ns period, 6.25 ps.

## 2. Cause

The stop falls on a breakpoint of the kick source, which the unkicked run carries at zero so that both runs share their time points. The same deck ran to its end without the kick source, and with the source's breakpoints shifted by 0.7 ps it stopped at the shifted breakpoint. Series resistors on the band sources, minbreak of 1e-13 and 1e-12, itl4 = 50, reltol = 1e-4, abstol = 1e-14, gmin = 1e-13, vntol = 1e-7, trtol = 1, gear integration and a tenfold first step each stopped at the same point (development decks copied from the bench's run, plain ngspice). Why that one breakpoint fails, when the earlier ones of the same source pass, was not found.

## 3. Fix

The noise bench's STEPS, the time steps a cycle, is 400. With a largest step of 3 ps the failing deck ran to its end, and the model bench at ss on the new bank ended every noise run, with the jitter at N = 20 within 0.001 ps of the run at 200 steps a cycle (development runs of `signoff sim signoff/whexa.toml model --corner ss`). The ring runs take about twice as long.
