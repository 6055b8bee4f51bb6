Design review findings
======================

The plan was reviewed before design work began, by reading and arithmetic
only. Each finding below was fixed in the plan. The last column names the row
or test that covers it.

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
     - Kvco/N printed by the bands and loop benches at each corner; rows
       bandwidth_low, bandwidth_high and peaking (model bench)
   * - 2
     - The loop-gain shares multiplied to 0.692 against a floor of 0.70. At
       ss, R C is 1.33 of nominal and the search can end a whole band step
       from mid window, so the bandwidth fell to 1.41 to 1.49 MHz.
     - blocks bandwidth_low
     - Shares set again with R C from 0.74 to 1.33, giving a product of 0.78
       to 1.26 within 0.70 to 1.44.
     - rows bandwidth_low and bandwidth_high; the filter study over the
       gain and R C spread (model/study.py)
   * - 3
     - After a 0.5 ns step at a loop gain of 0.7 to 0.8 of nominal, 48 to
       62 ps was left at cycle 40, because a zero at fc/6 leaves a tail of
       about 30 reference cycles.
     - blocks lock
     - Zero moved to fc/14 (C1 = 350 pF) and the pole to 4 fc.
     - rows lock_typical and lock (loop bench); the model's step at the
       gain extremes (model/study.py)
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
       cold start at every N (model/coldstart.py)
   * - 7
     - A 32-cycle count window that accepts 31 to 33 declares lock at a 3 %
       frequency error, including a pinned vctrl after a failed calibration.
     - blocks the logic bench and defeats loss-of-lock
     - Slip count of signed window differences, with lock at a change of at
       most 1 over four windows, loss at 2, and locked held low with
       cal_fail.
     - logic bench cases for a failed calibration, a 1 % frequency error and
       a cycle slip after lock
   * - 8
     - DIV accepted P = 6 with S = 4, which is N = 28 (1.4 GHz), outside
       N = 16 to 24 and beyond the counters' 300 MHz.
     - contradicts the specification
     - S > P and 4P + S outside 16 to 24 are refused and set div_error.
     - logic bench register case
   * - 9
     - A binary bank with steps of at most 12 % spans only 2.8, short of the
       0.55 to 1.7 GHz needed at mid window.
     - degrades margin on range_low
     - Top step allowed up to 14 % (span 3.1), with the real step carried in
       the gain budget and about 30 % of tuning either way in each band.
     - rows range_low, range_high and band_overlap, with each band's step
       printed by the bands bench
   * - 10
     - With the hold switch on vctrl alone, C1 charges through R with a
       1.4 us time constant and is still half-way after 1 us. At release
       vctrl falls toward C1 by several hundred millivolts, hundreds of
       megahertz that the loop must slew out.
     - blocks cold start and degrades the search
     - The hold path drives vc1 directly through its own switch, and the
       hold lasts 2 us with both capacitors within 1 mV.
     - row hold_settling (hold bench) at every corner; the model's cold
       start

Two further points are carried as risks rather than faults: the headroom of
the PMOS loads at ss with a large threshold, and the CPU time that the drawn
PFD and pump will add once their analog configuration exists.

Review of the first loop
========================

The first closed loop on transistors was reviewed by reading its netlists,
benches and sign-off waveforms, with short runs of single blocks at one
corner. The static error, not the loop's dynamics, used up the lock row:
every run crossed zero by cycle 8 and then carried a tail of about 21 ps at
cycle 40 on top of a static error of -25 ps at tt and -35 to -40 ps at ss.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Reference edges of 60 ps (20 to 80 %) against fb edges of 101, 118
       and 91 ps at tt, ss and ff. The precharged stage fires well above
       vdd/2, so it sees the slower fb edge late and the loop settles with
       fb ahead at the vdd/2 crossings: -20.5 ps (tt) and -27.2 ps (ss) at
       the lock point, against +0.3 and +4.7 ps with equal edges. The pump
       bench drove both inputs with equal edges and could not see it.
     - blocks lock at ss
     - Identical input buffers on ref and fb inside the pfd, and the
       counters' fb driver sized to match the reference's edges.
     - rows static_phase and lock; the pfdcp bench drives ref as the loop
       does and fb from the counters' output stage, with unequal slews in
       both orders
   * - 12
     - The search and hold run at the hold voltage (0.807, 0.632 and
       0.974 V at tt, ss and ff), but the loop bench locked at mid window.
       At ss the search takes a band at 0.632 V where Kvco/N is 75 MHz/V
       and the loop gain 0.70 of nominal, which leaves 1.5 to 1.6 MHz of
       bandwidth against a 1.5 MHz floor.
     - blocks bandwidth_low, and makes the lock row describe a point the
       product never reaches
     - A hold voltage that fixes the ring's load overdrive, the loop bench
       preset in the band chosen at the hold voltage, and Kvco taken from
       a 15 mV step of vctrl.
     - rows bandwidth_low, bandwidth_high and lock; Kvco/N at the hold
       point printed by the bands bench, and at the lock point by the loop
       bench
   * - 13
     - The pump bench drove the pump's source from the detector's up
       output, while the top drives the sink from it. Its static error at
       tt was +7.5 ps against +0.3 ps in the top's pairing, and the trims
       had been set in the wrong one.
     - makes detector_gain and static_phase untrue
     - Every bench wires detector and pump exactly as the top does, and the
       trims were set again.
     - rows detector_gain and static_phase
   * - 14
     - The band scan held en high from t = 0. At ss, band 14 and 0.85 V,
       with ngspice's default start-up file the ring stayed at its DC point
       (both outputs 1.238 V) for the whole 60 ns.
     - makes the bands and loop benches pass or fail by chance
     - Every bench starts the ring with the bias up and then a rising en.
     - longest start time over every band, printed by the bands bench
   * - 15
     - Held below the buffer's threshold, the reset one-shot left a dead
       zone near 100 ps, because with no one-shot a 10 ps error must reach
       the pump as a 10 ps pulse. The first cut let the one-shot through,
       and both switches conducted about 400 ps at zero error.
     - departs from the specification's detector
     - Three recorded attempts with their analysis, and the overlap cut as
       far as detector_gain allows.
     - rows detector_gain and pfd_one_shot (not met, listed in
       signoff/pending); peak, threshold and overlap printed by the pfdcp
       bench
   * - 16
     - At ss the hold path left vctrl 1.1 mV and vc1 2.0 mV from the hold
       voltage after 2 us.
     - degrades cold start
     - Faster hold buffer.
     - row hold_settling (hold bench) at every corner
   * - 17
     - The oscillator bench ran on ideal 20 uA sinks and some divider cases
       on a stronger clock than the converter's. Kvco/N came from a secant
       over 0.27 to 0.70 mV and differed from the oscillator bench by -4.6
       to +5.5 %.
     - makes range and gain figures less true
     - Bands bench on the bias cell, divider driven by the converter, Kvco
       from a deliberate step.
     - rows range_low, range_high, band_overlap and divider_count
   * - 18
     - A linear loop with the half-period delay gives 24 ps at cycle 40 at
       nominal gain and up to 40 ps at the budget's floor (gain 0.78, R C
       0.74), against the plan's 12 ps. With 20 ps of static error allowed
       the lock row had no margin.
     - blocks lock at the low end of the gain budget
     - C1 raised to about 700 pF with R near 4.5 kOhm, chosen with the
       model.
     - rows lock, bandwidth_low, bandwidth_high and peaking
   * - 19
     - Run as a new user would, with an empty HOME, ``make`` ran the loop
       at tt and stopped with exit 2 before printing its table, because
       ``signoff sim`` exits non-zero while a row prints no value.
     - hides every figure of the main command
     - ``make`` prints the table whatever the verdict, and its last line
       and exit status name the rows that are not met.
     - the README's main command
   * - 20
     - With the hold voltage now fixing the loads' overdrive, every band at
       ff is at least 985 MHz at the hold voltage, so N = 16 to 20 all fall
       in band 15 and N = 16 locks 23 % below that band's hold frequency,
       with Kvco/N of 127.9 MHz/V, 28 % above nominal. The plan's 7 % share
       for the lock point within the band needs a bank span of about 3.6,
       and a 4-bit binary bank with steps of at most 14 % gives 3.1.
     - degrades margin on bandwidth_high and peaking at ff
     - None yet. The model's bandwidth and peaking still meet their rows at
       ff; a wider bank or a fifth bit needs a change of the band plan and
       its own review.
     - Kvco/N at the hold point for every N, printed by the bands bench;
       rows bandwidth_high and peaking at ff

Cases from a second review of the plan
======================================

A second reading of the plan and the specification raised four cases, each
worked by hand. Each is kept here with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The loop runs at P = 4, S = 4, so mc never changes and six of the
       nine ratios were never switched on transistors. A slow path from the
       prescaler through the swallow counter to mc at ss would divide by 24
       at P = 5, S = 3, and the loop would lock 50 MHz high with every row
       passing.
     - hides a wrong output frequency
     - Divider bench on transistors, driven by the ring and converter, with
       the exact count of every legal pair at the target and at the
       search's extremes.
     - row divider_count at every corner
   * - C2
     - With the slip count alone, a band that tops out at 995 MHz at N = 20
       leaves fb at 49.75 MHz, slipping 0.64 edges in four windows, and
       locked stays high while the output is 5 MHz off.
     - defeats lock detection
     - Lock also needs the ref-to-fb phase error inside a window throughout
       the four windows, and is lost when it leaves it.
     - logic bench case with a 1 % frequency error after lock
   * - C3
     - The detector was simulated only to 1 ns of error, though cold start
       begins with errors of half a period and several percent of
       frequency. A precharged detector can miss an edge during precharge
       and give no output or the wrong sign.
     - can stop cold start
     - The pfdcp bench sweeps errors over a whole reference period of both
       signs and a 10 % frequency offset each way, with fb's real pulse
       width, and the cold-start model uses the measured curve.
     - row detector_sign at every corner
   * - C4
     - After lock at N = 24, a DIV write for N = 18 started no search, so the
       loop could relock 25 % lower in the same band with the loop gain
       1.58 times nominal, past the budget's 1.44.
     - moves bandwidth and peaking out of their limits while locked
     - An accepted DIV write that changes N restarts the search whenever the
       loop is enabled and manual_band is clear.
     - logic bench case of a DIV change while locked
