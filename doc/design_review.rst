Design review findings
======================

The plan was reviewed before design work began, by reading and arithmetic
only, and the first closed loop on transistors was reviewed again once it
ran. Each finding below gives its failing case, its severity, the fix or the
reason for none, the run or test that covers it, and its status.

In sections 1 to 3 the status column gives the sign-off run of ``.ci/run``
on a clean clone of commit 226f5bb, and section 4 gives its own run. In that run signoff/whexa.toml ended SIGNOFF OPEN, with 30 of
its 31 spec items met and all three of its faults caught, and
signoff/pfdcp.toml ended SIGNOFF PASS. Every analog figure in it equals that
of the run of commit 31e5adc. The transistor benches in it simulated
the detector and pump as extracted from their layouts, wherever a bench holds
them, and every other block on its schematic. Rows of the model bench are
figures of the phase-domain model, with parameters that the same bench
measured at that corner. A row named below is a row of signoff/whexa.toml at
tt, ss and ff unless another configuration or corner is given. The logic
bench and the bench flow run at tt alone, because neither depends on a
transistor corner. The one item that was not met, pfd_one_shot, stands in
signoff/pending as out of reach. The pytest tests named below ran in
the same ``.ci/run``, since ``make test`` runs them before sign-off and stops
if any fails.

1. Review of the plan
=====================

The plan was read with the specification and the locked limits, and each
fault was worked through by hand and checked against the kit's models and a
pulse-by-pulse loop model before the plan was fixed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 18 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With Kvco taken as 0.4 f per volt, the loop gain comes out 4.5 to 5.6
       times nominal, since a symmetric-load ring gives Kvco = f/Vov and Vov
       is only 0.45 to 0.55 V. The loop would run at 10 to 12 MHz of
       bandwidth with 4.5 to 8.5 dB of peaking.
     - blocks bandwidth_high and peaking
     - Kvco/N = fref/Vov, about 100 MHz/V, so Icp R = 0.10 V (25 uA into
       4.0 kOhm).
     - rows bandwidth_low, bandwidth_high and peaking (model bench); Kvco/N
       at the hold point for each N printed by the bands bench, and at the
       lock point by the loop bench; tests/test_model.py
     - met. Bandwidth 2.54 to 3.72 MHz, peaking at most 0.28 dB. Kvco/N at
       the lock point 105.5, 100.0 and 105.8 MHz/V
   * - 2
     - The loop-gain shares multiplied to 0.692 against a floor of 0.70. At
       ss, R C is 1.33 of nominal and the search can end a whole band step
       from mid window, so the bandwidth fell to 1.41 to 1.49 MHz.
     - blocks bandwidth_low
     - Shares set again with R C from 0.74 to 1.33, giving a product of 0.78
       to 1.26 within 0.70 to 1.44.
     - rows bandwidth_low and bandwidth_high, with the passives high at ss
       and low at ff; fault pump_mirror_half (tests/faults/, [[fault]] in
       signoff/whexa.toml), which halves Icp and must fail bandwidth_low.
       The filter study over the gain and R C spread (``python3 -m
       model.study``) is a development run outside CI
     - met, least bandwidth 2.54 MHz at ss. The fault was caught at every
       corner (1.24 to 1.43 MHz)
   * - 3
     - After a 0.5 ns step at a loop gain of 0.7 to 0.8 of nominal, 48 to
       62 ps was left at cycle 40, because a zero at fc/6 leaves a tail of
       about 30 reference cycles.
     - blocks lock
     - Zero moved to fc/14 (C1 = 350 pF) and the pole to 4 fc. C1 was raised
       again by finding 18.
     - rows lock_typical and lock (loop bench) and model_agreement;
       tests/test_model.py (step response against a second-order loop).
       The step at the gain extremes (``python3 -m model.study``) is a
       development run outside CI
     - met. 8.6 ps at tt, at most 14.2 ps (ss); model within 3.5 to 4.6 %
       of the step
   * - 4
     - Subtracting the mean of cycles 50 to 59 from an unsettled run gave
       15 ps where the raw error was 34 ps. Sixty cycles left too few after
       cycle 40, and a preset 0.1 % off frequency moves the cycle-40 error by
       36 ps.
     - blocks lock, lock_step and lock_hold
     - Raw ref-to-fb error with nothing subtracted, 73 compared cycles, and a
       preset within 0.03 % that the loop bench checks before the step (it
       stops with no figure otherwise).
     - rows lock_step, lock_hold and lock (loop bench); tests/test_phase.py
     - met. First compared edge 500.1 to 501.7 ps, 32 cycles after cycle
       40, preset errors -0.0005, -0.0041 and 0.0177 %
   * - 5
     - The loop bench was budgeted at the whole 30-minute run limit with the
       model's 10 minutes inside it, and a whole run at 45 to 50 minutes.
     - degrades margin
     - The loop bench ran only the transistor loop at first. Once the whole
       loop on the drawn ring took 40 to 51 minutes a corner, the two runs
       that the specification allows took its place: a settling run with the
       oscillator and dividers behavioural, fitted at the corner, and ten
       cycles on transistors alone (doc/notes/loop-split-runs.md).
     - CPU time of both runs printed by the loop bench (split_cpu_s); its
       minutes in signoff/whexa.toml; rows loop_count, loop_correction and
       loop_agreement_transistors
     - met in time: the loop bench took 37.1, 35.5 and 40.6 minutes at tt, ss and ff with every core busy in the sign-off run of commit 6de7ee9, against 43.8, 40.3 and 51.0 minutes for the whole loop on transistors in the run of commit 1db24ce, and 7.9 minutes at tt alone (development run). The whole run took 4461 s
   * - 6
     - At N = 22 a most-significant-bit search ends 0.92 of a step above
       the target, while the band below needed 0.8 %, so calibration failed
       with only 1.2 steps of tuning.
     - blocks the logic bench and lock at some N
     - The search also counts the neighbouring band and keeps the nearer.
     - logic bench cases band_boundary_0.08 and band_boundary_0.85 (row
       logic_bench); tests/test_coldstart.py; the model bench's cold start,
       the longest over N = 16 to 24 (stretch row cold_start)
     - met. Bands 7 and 6 kept as expected. Cold start 11.50, 14.06 and
       12.62 us (stretch row, gates nothing)
   * - 7
     - A 32-cycle count window that accepts 31 to 33 declares lock at a 3 %
       frequency error, including a pinned vctrl after a failed calibration.
     - blocks the logic bench and defeats loss-of-lock
     - Slip count of signed window differences, with lock at a change of at
       most 1 over four windows, loss at 2, and locked held low with
       cal_fail.
     - logic bench cases calibration_fails_slow, calibration_fails_fast,
       frequency_error and cycle_slip (row logic_bench)
     - met, every check of the four cases passed
   * - 8
     - DIV accepted P = 6 with S = 4, which is N = 28 (1.4 GHz), outside
       N = 16 to 24 and beyond the counters' 300 MHz.
     - contradicts the specification
     - S > P and 4P + S outside 16 to 24 are refused and set div_error.
     - logic bench case divider_refused (row logic_bench); fault
       logic_div_range (tests/faults/, [[fault]] in signoff/whexa.toml),
       caught by logic_bench
     - met. The fault was caught with 6 failed checks
   * - 9
     - A binary bank with steps of at most 12 % spans only 2.8, short of the
       0.55 to 1.7 GHz needed at mid window.
     - degrades margin on range_low
     - Top step allowed up to 14 % (span 3.1), with the real step carried in
       the gain budget and about 30 % of tuning either way in each band.
     - rows range_low, range_high and band_overlap (bands bench); each
       band's step printed by the bands bench
     - met. Lowest 184.3 to 284.2 MHz, highest 2087 to 5072 MHz, overlap at
       least 1252 %. Largest step 10.5, 10.9 and 10.3 %
   * - 10
     - With the hold switch on vctrl alone, C1 charges through R with a
       1.4 us time constant and is still half-way after 1 us. At release
       vctrl falls toward C1 by several hundred millivolts, hundreds of
       megahertz that the loop must slew out.
     - blocks cold start and degrades the search
     - The hold path drives vc1 directly through its own switch, and the
       hold lasts 2 us with both capacitors within 1 mV.
     - row hold_settling (hold bench); tests/test_hold.py; the model
       bench's cold start (stretch row cold_start)
     - met, 0.001, 0.001 and 0.004 mV after 2 us

Two further points are carried as risks rather than faults: the headroom of
the PMOS loads at ss with a large threshold, and the CPU time that the drawn
PFD and pump add. No row has failed on the first. The second is now measured,
since every bench of the run above simulates the extracted detector and pump.

2. Review of the first loop
===========================

The first closed loop on transistors was reviewed by reading its netlists,
benches and sign-off waveforms, with short runs of single blocks at one
corner. The static error, not the loop's dynamics, used up the lock row:
every run crossed zero by cycle 8 and then carried a tail of about 21 ps at
cycle 40 on top of a static error of -25 ps at tt and -35 to -40 ps at ss.
Findings 19 and 20 were found later, while the loop was brought up to every
corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 18 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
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
     - rows static_phase and static_phase_mismatch (pfdcp bench, ref with
       60 ps edges and fb from the counters' own driver, then ref at 180 ps
       and at 12 ps so that each input is the slower in turn); row lock
     - met. Static error 32.4, 35.4 and 34.6 ps, at most 79.7 ps over the
       ten mismatch samples. fb edges 63.8, 75.1 and 54.2 ps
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
       point for each N printed by the bands bench, and at the lock point
       by the loop bench; tests/test_bands.py (Kvco step of 10 to 20 mV)
     - met. Hold voltage 0.814, 0.800 and 0.848 V. Kvco/N at the hold
       point 98.6 to 106.6 MHz/V at tt and 94.5 to 107.3 MHz/V at ss
       (ff in finding 20)
   * - 13
     - The pump bench drove the pump's source from the detector's up
       output, while the top drives the sink from it. Its static error at
       tt was +7.5 ps against +0.3 ps in the top's pairing, and the trims
       had been set in the wrong one.
     - makes detector_gain and static_phase untrue
     - Every bench that holds both cells wires up to the sink and dn to the
       source as the top does (pfdcp, model, noise and spur benches, and the
       loop bench on the top itself), and the phase buffers were trimmed
       again for that pairing.
     - rows detector_gain and static_phase; row detector_gain of
       signoff/pfdcp.toml on the extracted cells
     - met in both configurations. Gain departure 17.5, 14.0 and 20.4 %
   * - 14
     - The band scan held en high from t = 0. At ss, band 14 and 0.85 V,
       with ngspice's default start-up file the ring stayed at its DC point
       (both outputs 1.238 V) for the whole 60 ns.
     - makes the bands and loop benches pass or fail by chance
     - Every bench starts the ring with the bias up and then a rising en.
     - longest start time over every band, printed by the bands bench. A
       ring that never starts stops the bench, so the range rows fail
       (tests/test_bands.py)
     - every band's ring started from en at every corner, the longest in
       43.4, 57.5 and 31.6 ns
   * - 15
     - Held below the buffer's threshold, the reset one-shot left a dead
       zone near 100 ps, because with no one-shot a 10 ps error must reach
       the pump as a 10 ps pulse. The first cut let the one-shot through,
       and both switches conducted about 400 ps at zero error.
     - departs from the specification's detector
     - Three recorded attempts with their analysis
       (doc/notes/pfdcp-one-shot-attempts.md), and the overlap cut as far
       as detector_gain allows.
     - rows detector_gain and pfd_one_shot; buffer threshold, one-shot
       peak and overlap printed by the pfdcp bench
     - detector_gain met. pfd_one_shot not met and listed in
       signoff/pending: -982, -930 and -995 mV. Overlap 306, 458 and 215 ps
   * - 16
     - At ss the hold path left vctrl 1.1 mV and vc1 2.0 mV from the hold
       voltage after 2 us.
     - degrades cold start
     - Faster hold buffer (200 uA tail, output mirrors of 1 mA) and a vc1
       switch of eight 10/0.15 um devices.
     - row hold_settling (hold bench)
     - met, 0.001, 0.001 and 0.004 mV
   * - 17
     - The oscillator bench ran on ideal 20 uA sinks and some divider cases
       on a stronger clock than the converter's. Kvco/N came from a secant
       over 0.27 to 0.70 mV and differed from the oscillator bench by -4.6
       to +5.5 %.
     - makes range and gain figures less true
     - Bands bench on the bias cell, divider bench driven by the ring and
       converter, Kvco from a deliberate step.
     - rows range_low, range_high and band_overlap (bands bench) and
       divider_count (divider bench); tests/test_bands.py
     - met, with no miscount of the 11 legal pairs
   * - 18
     - A linear loop with the half-period delay gives 24 ps at cycle 40 at
       nominal gain and up to 40 ps at the budget's floor (gain 0.78, R C
       0.74), against the plan's 12 ps. With 20 ps of static error allowed
       the lock row had no margin.
     - blocks lock at the low end of the gain budget
     - C1 raised to 700 pF with R at 4.5 kOhm, chosen with the model.
     - rows lock, bandwidth_low, bandwidth_high and peaking; R, C1 and C2
       as built, printed by the loop bench
     - met. At most 14.2 ps from cycle 40. R 4.50 kOhm and C1 700 pF at tt
   * - 19
     - Run as a new user would, with an empty HOME, ``make`` ran the loop
       at tt and stopped with exit 2 before printing its table, because
       ``signoff sim`` exits non-zero while a row prints no value.
     - hides every figure of the main command
     - ``make`` prints the table whatever the verdict, and its last line
       and exit status name the rows that are not met.
     - the Makefile's default target (loop), the README's main command
     - not part of ``.ci/run``, so that run gives it no status
   * - 20
     - With the hold voltage now fixing the loads' overdrive, every band at
       ff is at least 985 MHz at the hold voltage, so N = 16 to 20 all fall
       in band 15 and N = 16 locks 23 % below that band's hold frequency,
       with Kvco/N of 127.9 MHz/V, 28 % above nominal. The plan's 7 % share
       for the lock point within the band needs a bank span of about 3.6,
       and a 4-bit binary bank with steps of at most 14 % gives 3.1.
     - degrades margin on bandwidth_high and peaking at ff
     - None yet. A wider bank or a fifth bit needs a change of the band
       plan and its own review.
     - Kvco/N at the hold point for every N, printed by the bands bench;
       rows bandwidth_high and peaking at ff
     - open, with no row failing. At ff band 15 runs at 952.9 MHz at the
       hold voltage (model bench) and Kvco/N reaches 127.5 MHz/V at N = 16
       (bands bench). Bandwidth 3.72 MHz and peaking 0.28 dB at ff

3. Cases from a second review of the plan
=========================================

A second reading of the plan and the specification raised four cases, each
worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 18 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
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
     - row divider_count (divider bench); fault divider_swallow_load
       (tests/faults/, [[fault]] in signoff/whexa.toml), caught by
       divider_count; tests/test_divider.py
     - met. The fault was caught with 12 miscounts at every corner
   * - C2
     - With the slip count alone, a band that tops out at 995 MHz at N = 20
       leaves fb at 49.75 MHz, slipping 0.64 edges in four windows, and
       locked stays high while the output is 5 MHz off.
     - defeats lock detection
     - Lock also needs phase_wide low throughout the four windows, and is
       lost when phase_wide is seen.
     - logic bench cases manual_band_short (a band that tops out at
       995 MHz at N = 20) and frequency_error (row logic_bench); rows
       phase_window_low, phase_window_high, phase_window_false,
       phase_window_missed and phase_window_release (phasewin bench)
     - met. Phase window threshold 2.75, 4.0 and 2.0 ns, no false or
       missed set, released within 2 reference edges
   * - C3
     - The detector was simulated only to 1 ns of error, though cold start
       begins with errors of half a period and several percent of
       frequency. A precharged detector can miss an edge during precharge
       and give no output or the wrong sign.
     - can stop cold start
     - The pfdcp bench drives errors of 0.5 to 19 ns of both signs and a
       10 % frequency offset each way, with fb from the counters' own
       driver.
     - row detector_sign (pfdcp bench); tests/test_pfdcp.py
     - met, no wrong-sign case at any corner
   * - C4
     - After lock at N = 24, a DIV write for N = 18 started no search, so the
       loop could relock 25 % lower in the same band with the loop gain
       1.58 times nominal, past the budget's 1.44.
     - moves bandwidth and peaking out of their limits while locked
     - An accepted DIV write that changes N restarts the search whenever the
       loop is enabled and manual_band is clear.
     - logic bench cases divider_change and divider_change_manual (row
       logic_bench)
     - met, the search restarted and locked in the nearest band for N = 22

4. Review of the built specification
====================================

The built specification was reviewed by reading its netlists, benches, logic
and the sign-off run's decks and waveforms, with further runs of the blocks
and of the closed loop at other N, step signs and temperatures (commit
6a8a683). Finding 22 needs the ring's control referred to vdd and stays open
with no row yet. Finding 23 has its row, hold_coverage, on the drawn ring,
met at every corner in the sign-off run of commit 6de7ee9. The status
column gives the sign-off run of ``.ci/run`` on a clean clone of commit
b6a9f59, extracted detector and pump, unless another run is named. In that
run signoff/pfdcp.toml passed its release bars, and the spec group of
``signoff run --release signoff/whexa.toml`` met 33 of its 34 rows, with
pfd_one_shot, out of reach, left in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 18 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - A loop that never locked was never reported. Loss of lock needed
       locked first and TRACK had no timeout, so with fb stopped or far off
       frequency the logic stayed in TRACK with locked, lol and cal_fail
       low. At ff the ring reached 5.07 GHz at the fast end of the control
       window, where the divider counted exactly only up to 5.53 to
       5.55 GHz (9 % margin), and the divider bench counted band 0 at the
       hold voltage alone.
     - hides a lock-up from software
     - A lock timeout of 32 windows (20.48 us) in TRACK that repeats the
       search from the hold voltage, and after three tries the state
       FAILED with STATUS.lock_fail (doc/notes/logic-no-lock-timeout.md).
       The prescaler's flip-flops are clocked through a skewed buffer, so
       clk_div keeps its swing above 5 GHz
       (doc/notes/divider-window-margin.md).
     - logic bench cases fb_stopped_in_track, fb_fast_for_good,
       fb_slow_for_good, lock_never_reached, lock_on_a_repeat and
       state_upset (row logic_bench); fault logic_lock_tries; rows
       divider_count_limits (N = 16 and 24 in band 0 at the window's fast
       end) and divider_margin (divider_limits bench)
     - met. Logic bench 0 failed checks; no miscount of 36 cases at any
       corner; margin at least 18.68 and 18.56 % at tt and ss and 10.96 %
       at ff, and at least 18.45 % at each crossing (development runs of
       the window's points and sweep)
   * - 22
     - At tt, N = 20, the ring's frequency follows vdd (+2240 MHz/V) as
       strongly as vctrl (2125 MHz/V), because vctrl is held against vss
       while the loads see vdd less vctrl. A 10 mV ripple at 1 MHz gives
       about 2 ns of phase error.
     - unusable beside a PHY's supply noise
     - None yet. The control must be referred to vdd or the ring's supply
       regulated.
     - none yet; a project row on the phase error per mV of ripple belongs
       to supply rejection
     - open
   * - 23
     - Band 0 at the hold voltage runs at 1195 MHz at ss, under 1.2 GHz,
       and at tt the bands keep 1.2 GHz only while the drawn ring runs at
       0.68 of its schematic or faster. The bank spans 3.0 at the hold
       voltage where 3.6 is needed (finding 20).
     - blocks the drawn ring
     - The ring is drawn (layout/vco.py) in two groups of three slices,
       which cut each node's wiring from about 52 to 30 fF, and every bench
       simulates its extracted netlist. The bank's units grew to 2.85 um and
       the fixed capacitor was removed.
     - project row hold_coverage in the bands bench on the extracted ring
       (sign-off run of commit 6de7ee9)
     - met: 40.59, 6.29 and 6.69 % at tt, ss and ff, with the bank's
       switches halved and its unit at 2.72 um, which needs 400 time steps
       a cycle in the noise estimate and raised the jitter at ss to 14.34 ps
       (doc/notes/vco-band-plan.md section 7). The drawn ring runs at 0.567,
       0.579 and 0.520 of its schematic in band 0 at the hold voltage at
       tt, ss and ff, and at 0.936, 0.946 and 0.902 in band 15 (factor
       runs of the ring bench, commit 7af0621)
   * - 24
     - The one-shot row stays unmet. Holding the one-shot under the phase
       buffer's threshold removes the pump's overlap, so a 10 ps error must
       pass the buffer and the switch as a 10 ps pulse, while the kit's
       gate edges take 50 to 75 ps.
     - a conflict within the specification
     - Accepted as out of reach in the locked limits, with the analysis as
       a figure: the narrowest pulse at the phase buffer's input that moves
       charge through the pump ("PFD dead zone from a suppressed
       one-shot", section 2).
     - row pfd_one_shot, printed with its best figure in signoff/pending;
       ``make dead-zone`` (development run, not a row)
     - out of reach in the locked limits, printed in signoff/pending:
       -983.1, -931.8 and -994.8 mV. The narrowest pulse that moves
       charge is 101 to 206 ps over both channels and every corner
       (development run of ``make dead-zone``, commit 263f070)
   * - 25
     - The model judged the loop at one N and one band. Jitter was computed
       at N = 20 alone, and the bandwidth rows assumed the band nearest the
       target, while the search keeps the band whose 32-cycle count is
       nearer and may keep its neighbour.
     - leaves rows unjudged at some N
     - The model bench takes every N from 16 to 24 in the band that the
       search keeps and in the other band of its last comparison, each with
       its own lock point, Kvco and pump current, and estimates jitter at
       N = 16, 20 and 24 (doc/notes/model-bench-time.md).
     - rows jitter, bandwidth_low, bandwidth_high and peaking (model
       bench); tests/test_model_bench.py (the search's band rule)
     - met. Bandwidth 2.36 to 3.68 MHz and peaking at most 0.29 dB over
       up to 18 cases a corner; jitter at worst 13.11 ps at ss, at
       N = 16 (10.80 and 10.38 ps at tt and ff in the sign-off run of
       commit 0c778ef, since sign-off now estimates it at ss only)
   * - 26
     - In power-down the pump's reference divider (nine res_high_po of
       0.69/80 um) still drew about 5 uA.
     - wastes standby current
     - An NMOS switch at the foot of the divider, on while the bias runs
       (doc/notes/cp-divider-standby.md). The standby bench then found the
       detector's up channel left fired by a reference edge with fb held
       low, and the prescaler's and counters' dynamic nodes mid-rail at ff
       once their clock stops (doc/notes/standby-floating-nodes.md). The
       detector gained an enable that holds both channels reset
       (doc/notes/pfd-enable.md), the divider ties on its hold and the
       phase window a gated reference (doc/notes/divider-standby-ties.md).
     - row power_down (standby bench)
     - met: 0.0147, 0.183 and 0.0006 uA at tt, ss and ff, from 32.99,
       20.89 and 130.88 uA before

5. Review of the drawn ring
===========================

The drawn ring, back in every bench, was reviewed by reading its netlists,
the logic, the benches, the notes and the sign-off run of a clean clone of
commit f674ab4, with runs of the sequencer's start order and of the whole
loop on transistors at ss. The fixes below are built on branch
vctrl-clamp (commit be19e3b) and held off main, because with them the
sign-off run had not ended after 92 minutes on 8 cores
(doc/notes/signoff-run-time-clamp.md). The status column gives the
development runs made there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 18 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 27
     - The sequencer raised en and hold on the edge that enters HOLD, in
       band 0, with the filter left floating in OFF and BIAS, so after
       power-up the ring started from en with vctrl wherever the filter
       was. Every bench preset vctrl, so the chip's own start was never
       run.
     - a cold start unverified at most corners and on every later change
     - A bench of the sequencer's order (benches/sequence.py) from a
       filter at 0 V and at vdd. At ss from vdd it missed 1.5 us
       (1.70 us), because the hold path brings vctrl down on C1 too
       slowly, so hold now rises with bias_en and stays high in FAILED,
       and the filter reaches the hold voltage through BIAS
       (doc/notes/sequence-ss-from-vdd.md on the branch).
     - project row start_sequence (sequence bench); the logic bench's
       order check at every entry to HOLD (row logic_bench); fault
       logic_hold_order; ``make crossings``
     - open on main. On the branch, 0.9653 us at ss (development run of
       ``signoff sim``, extracted pump and ring), with tt and ff not run
       alone; the logic bench passed with the order check and caught the
       planted fault with 42 failed checks
   * - 28
     - The ring stopped inside the pump's control window at its slow end
       at every corner (band 0's loop gain under one above 1.41, 1.34 and
       1.49 V at tt, ss and ff), so ring_start could not be met over the
       window, and a ring stopped at the fast end would stay stopped,
       since no fb edges keep the detector driving it faster. Manual band
       had no lock timeout.
     - ring_start unmet; a short loss of fb could lock the loop up, in
       manual band for good
     - A clamp on vctrl (circuits/vclamp.spice) whose levels track the
       hold voltage through a copy of the pump's hold replica, keeping
       vctrl about 0.23 V below and 0.17 V above it, chosen over a ring
       change and a window comparator (doc/notes/vco-window-study.md on the branch).
       Manual band has the lock timeout and ends in FAILED with
       STATUS.lock_fail. The model's ring stops where the bands bench
       stops it and its pump and clamp give their swept currents.
     - row ring_start over the clamped window (bands bench); logic bench
       cases manual_band_short and manual_band_stopped; ``make recovery``
       on transistors (datasheet section 3.7 on the branch)
     - open on main. On the branch, ring_start 31.15, 46.32 and
       20.31 ns at tt, ss and ff (bands bench in ``.ci/run`` of commit
       03bf73e, extracted ring and pump); the logic bench
       passed its manual band cases; 3 of 16 recovery cases ran, on the
       first clamp, and in both finished ones vctrl stayed outside the
       clamped window

6. Planted faults
=================

Each configuration plants its faults in a copy and requires the named item
to fail. The table gives the five faults and their result in the run above.

.. list-table::
   :header-rows: 1
   :widths: 20 16 40 24

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - logic_div_range
     - signoff/whexa.toml
     - DIV range check by < in place of <=, so both pairs of N = 24 are
       refused
     - logic_bench, 6 failed checks (finding 8)
   * - logic_lock_tries
     - signoff/whexa.toml
     - lock timeout enters FAILED only past its last try, so a loop that
       never locks is searched four times
     - logic_bench, caught in the sign-off run of commit 0c778ef, with 16
       failed checks in a development run (finding 21)
   * - pump_mirror_half
     - signoff/whexa.toml
     - pump mirror master at twice its copies' size in the schematic and
       the layout, so Icp halves
     - bandwidth_low, 1.24 to 1.43 MHz (finding 2)
   * - divider_swallow_load
     - signoff/whexa.toml
     - swallow counter's bit 1 loads s0 in place of s1
     - divider_count, 12 miscounts (finding C1)
   * - cp_layout_steer_width
     - signoff/pfdcp.toml
     - PMOS steering switches drawn 0.5 um wide where the schematic has
       1.0 um
     - LVS of cp
