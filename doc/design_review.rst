Design review findings
======================

The plan was reviewed before design work began, by reading and arithmetic
only. Each finding below was fixed in the plan. The last column names the row
or test that covers it. An entry marked *pending* is covered by a bench, model
or logic test that is not built yet, and the row stands in signoff/pending
until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With Kvco taken as 0.4 f per volt, the loop gain is 4.5 to 5.6 times
       too low an estimate, since a symmetric-load ring gives Kvco = f/Vov
       and Vov is only 0.45 to 0.55 V. The loop would run at 10 to 12 MHz
       bandwidth with 4.5 to 8.5 dB of peaking.
     - blocks bandwidth_high and peaking
     - Kvco/N = fref/Vov, about 100 MHz/V, so Icp R = 0.10 V
       (25 uA into 4.0 kOhm).
     - Kvco/N printed by the loop bench at each corner; rows bandwidth_low,
       bandwidth_high and peaking (*pending*, model)
   * - 2
     - The loop-gain shares multiplied to 0.692 against a floor of 0.70. At
       ss, R C is 1.33 of nominal and the search can end a whole band step
       from mid window, so the bandwidth fell to 1.41 to 1.49 MHz.
     - blocks bandwidth_low
     - Shares set again with R C from 0.74 to 1.33, giving a product of 0.78
       to 1.26 within 0.70 to 1.44.
     - rows bandwidth_low and bandwidth_high, and a model test over the R C
       corners (*pending*)
   * - 3
     - After a 0.5 ns step at a loop gain of 0.7 to 0.8 of nominal, 48 to
       62 ps was left at cycle 40, because a zero at fc/6 leaves a tail of
       about 30 reference cycles.
     - blocks lock
     - Zero moved to fc/14 (C1 = 350 pF) and the pole to 4 fc.
     - rows lock_typical and lock (loop bench); the model's step response at
       the gain extremes (*pending*)
   * - 4
     - Subtracting the mean of cycles 50 to 59 from an unsettled run gave
       15 ps where the raw error was 34 ps. Sixty cycles left too few after
       cycle 40, and a preset 0.1 % off frequency moves the cycle-40 error by
       36 ps.
     - blocks lock, lock_step and lock_hold
     - Raw ref-to-fb error with nothing subtracted, 73 compared cycles, and a
       preset within 0.03 % that the bench checks before the step.
     - rows lock_step, lock_hold and lock; tests/test_phase.py
   * - 5
     - The loop bench was budgeted at the whole 30-minute run limit with the
       model's 10 minutes inside it, and a whole run at 45 to 50 minutes.
     - degrades margin
     - The loop bench runs only the transistor loop, with minutes = 40 as a
       guard, and the two-run form takes over beyond 20 minutes a corner.
     - CPU time printed by the loop bench (cpu_s) and given in the datasheet
   * - 6
     - At N = 22 a most-significant-bit search ends 0.92 of a step above
       the target, while the band below needed 0.8 %, so calibration failed
       with only 1.2 steps of tuning.
     - blocks the logic bench and lock at some N
     - The search also counts the neighbouring band and keeps the nearer.
     - logic bench case with a target on a band boundary, and the model's
       cold start at every N (*pending*)
   * - 7
     - A 32-cycle count window that accepts 31 to 33 declares lock at a 3 %
       frequency error, including a pinned vctrl after a failed calibration.
     - blocks the logic bench and defeats loss-of-lock
     - Slip count of signed window differences, with lock at a change of at
       most 1 over four windows, loss at 2, and locked held low with
       cal_fail.
     - logic bench cases for a failed calibration, a 1 % frequency error and
       a cycle slip after lock (*pending*)
   * - 8
     - DIV accepted P = 6 with S = 4, which is N = 28 (1.4 GHz), outside
       N = 16 to 24 and beyond the counters' 300 MHz.
     - contradicts the specification
     - S > P and 4P + S outside 16 to 24 are refused and set div_error.
     - logic bench register case (*pending*)
   * - 9
     - A binary bank with steps of at most 12 % spans only 2.8, short of the
       0.55 to 1.7 GHz needed at mid window.
     - degrades margin on range_low
     - Top step allowed up to 14 % (span 3.1), with the real step carried in
       the gain budget and about 30 % of tuning either way in each band.
     - rows range_low, range_high and band_overlap (*pending*, bands bench);
       steps printed by benches/vco_bench.py
   * - 10
     - With the hold switch on vctrl alone, C1 charges through R with a
       1.4 us time constant and is still half-way after 1 us. At release
       vctrl falls toward C1 by several hundred millivolts, hundreds of
       megahertz that the loop must slew out.
     - blocks cold start and degrades the search
     - The hold path drives vc1 directly through its own switch, and the
       hold lasts 2 us with both capacitors within 1 mV.
     - pump bench case that checks both nodes at the end of hold
       (benches/pfdcp_bench.py, development); the model's cold start
       (*pending*)

Two further points are carried as risks rather than faults: the headroom of
the PMOS loads at ss with a large threshold, and the CPU time that the drawn
PFD and pump will add once their analog configuration exists.
