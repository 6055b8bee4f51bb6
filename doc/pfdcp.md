# PFD and charge pump

## 1. Design

### 1.1 Phase-frequency detector

The detector (pfd) is the precharged type with the variable pulse-height circuit of "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.1.3). Each channel has a precharged node A and a dynamic output node q_b. A rising input edge discharges q_b, and a weak PMOS keeper driven by q_b holds node A against leakage while the channel is set. A NOR of both q_b nodes resets node A in each channel once the later edge has arrived. Only rising edges of ref and fb count.

Both inputs first pass through the same two-gate buffer (pfd_input), so the precharged stages see the same edge whatever the slews of ref and fb. Its first gate is a NOR of the input and en_b, with a light load, so its delay follows the input edge only weakly. The rising input edge passes one NMOS (0.75 um, m = 2), and the two series PMOS (2.10 um, m = 2 each) carry only the falling edge, which precharges node A. The static error moves by 0.17 ps for every ps of difference in the 20 to 80 % times of the two inputs on the schematic, and by 0.24, 0.31 and 0.15 ps at tt, ss and ff on the extracted cells (note on the detector enable for power-down).

Each q_b drives a modified inverter with two series PMOS and a long NMOS voltage divider (0.42/2.0 um), then a buffer (pfd_inv) and a phase buffer that gives a true and a complementary output. The divider lowers and slows the reset one-shot but still lets it cross the buffer threshold, so both pump switches turn on briefly at zero phase error and there is no dead zone. The reset path has two inverters after the NOR. In the drawn cell every node of the reset loop carries 2 to 10 fF of wiring, which alone holds the reset until the one-shot is close to full height, so the delay inverter has short channels and the loop's drivers are wide enough to release node A in time for an edge 1 ns after the later input. The divider was lengthened from 1.0 to 2.0 um for the drawn pump, which loads the detector's outputs more: x then rises nearer full height before the reset at ff, where the runt had taken the gain error to 27.5 %. A later reset would also remove the runt, but at ss it loses the edge 1 ns after the later input (note on the detector gain at ff on the extracted detector and pump).

While en is low, en_b holds both stages' clocks high through the NOR, and an NMOS (0.42/0.15 um) in each channel holds node A low, so q_b stays high, x and the reset stay low and both pump switches stay off, whatever ref and fb do. No path then conducts beyond leakage (note on the detector enable for power-down). An input edge is compared once it arrives 0.5 ns after en rises (1 ns at ss), and an earlier one is not seen.

In each phase buffer a pass gate leads an inverter by about 10 ps, and the pass gate drives the pump's main switch, so the main switch closes before its dummy opens. In the top the detector's up drives the pump's NMOS sink and dn drives its PMOS source, since the ring speeds up as vctrl falls. The up buffer therefore has an extra inverter in front and takes up from its pass gate, and the dn buffer takes dn_b from its pass gate. The width of the dn pass gate (1.2/0.6 um) trims the static error.

### 1.2 Charge pump

The pump current is set by a reference voltage across four segments of the loop filter's resistor (res_high_po, w = 1.41 um, l = 18.33 um, 4.5 kOhm each at tt), so Icp R = vref/4. The reference is a divider of vdd with nine equal res_high_po segments (vref = 2/9 vdd). A divider was chosen over a bias-derived voltage because its ratio holds over process and temperature, which leaves only the supply's 5 % in Icp R. A beta-multiplier voltage would move Icp R by far more over temperature. A PMOS-input amplifier forces vref across the resistor through an NMOS follower, and the current is mirrored through low-voltage cascodes to a PMOS source and an NMOS sink. The divider's foot is a 40/0.15 um NMOS switch whose gate is a small diode fed from ib_cp, so the divider conducts whenever the bias cell runs, whatever en and hold do, and only leaks in power-down. The switch raises vref and Icp by 0.12 %.

Current-steering switches (1.0/0.15 um PMOS, 0.5/0.15 um NMOS) route the source and the sink either to vctrl or to a dummy node. They are small because the charge that each edge couples through the detector's output wiring and the switches' gates into pc and nc sets the gain error of the drawn pump. An NMOS-input follower with a low-threshold PMOS load holds the dummy node at vctrl from about 0.45 V to the top of the window, and a 1 pF capacitor on the dummy node absorbs the current the follower cannot supply during a pulse. The en pin opens series switches at the foot of the source and the sink, so vctrl is not disturbed while the pump is off.

When hold is high, a divider of eight equal res_high_po segments gives 5/8 vdd, and the hold buffer holds the source of a low-current pfet_01v8_lvt (4/0.35 um, in its own well) at that level with its gate on the hold bus. The bus therefore sits one threshold-tracking Vgs below 5/8 vdd, which fixes the overdrive of the ring's lvt loads at the hold voltage over corners (0.804, 0.793 and 0.835 V at tt, ss and ff, with Kvco/N within 3 % of its tt value). The buffer is a symmetric amplifier with a 200 uA tail and output mirrors that source or sink 1 mA, and separate NMOS switches connect the bus to vctrl and to vc1 (eight 10/0.15 um devices against 700 pF). The buffer and the replica draw current only while hold is high.

## 2. Ports

The detector's ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | input | reference clock, rising edges compared |
| fb | input | divided clock, rising edges compared |
| en | input | high to run the detector, low to hold both channels reset |
| up, up_b | output | high (low) while ref leads, to the pump's NMOS sink pair in the top |
| dn, dn_b | output | high (low) while fb leads, to the pump's PMOS source pair in the top |

The pump's ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| up, up_b, dn, dn_b | input | from the detector, up sources current into vctrl and dn sinks it |
| vctrl | output | pump output, to the filter's resistor and C2 |
| vc1 | inout | filter's C1 node, driven only during hold |
| ib_cp | input | 10 uA drawn from this pin by the bias cell |
| en | input | high to run the pump |
| hold | input | high to drive vctrl and vc1 to the hold voltage |

## 3. Measured performance

### 3.1 Bench

The pfdcp bench (benches/pfdcp.py) runs the bias, detector, pump, filter and counters cells together. The counters (P = 4, S = 0) are clocked at 200 MHz through 50 Ohm with 100 ps edges, which gives fb at 50 MHz with the loop's 10 ns pulse and the counters' own output stage. fb is loaded by the detector, one sky130_fd_sc_hd__dfxtp_1 clock pin and 20 fF of wire. ref comes from a piecewise-linear source with 100 ps edges through 50 Ohm onto 15 fF, as in the loop bench, and each reference edge is placed at its own phase error. A source on the filter holds vctrl, and a zero-volt source in series with the pump's output measures its current.

Phase error is t_fb - t_ref at the vdd/2 crossings of ref_clk and fb_clk, so it is positive when ref leads. The gain is the net charge of a cycle, less the charge at zero error, over Icp and the phase error. It is taken at 12 errors from 10 ps to 1 ns of both signs, at the middle of the control window and at 10 % of the window inside each end. The static error is the phase error at which the net charge is zero. At mid window it is also found with ref's edges at 180 ps and at 12 ps (20 to 80 %) against fb's own, from errors of 0, +-50 and +-150 ps, which span the static_phase limit. The sign check holds 12 phase errors from 0.5 to 19 ns of both signs for one cycle each, stepped outward from zero, and then runs one whole beat with fb 10 % fast and one with fb 10 % slow. The one-shot peak is the highest level of node x in either channel at zero error, and the overlap is the time during which both main switches' gates are past vdd/2 at zero error.

The three charge runs are independent and are run at once. With the option --gain the bench runs only the control window, the first fb edge and the three charge runs, the middle one without the slow and fast ref edges, and prints the gain figures alone. signoff/pfdcp.toml runs the bench this way, since its one row is detector_gain. Without the ref edge cases ahead of it the middle run gives a slightly different gain error, 16.18 % against 16.06 % at tt in the full bench, while the low and high runs are the same decks and give the same figures (development runs of `signoff sim` with signoff/pfdcp.toml and signoff/whexa.toml on the extracted cells).

### 3.2 Figures

The table gives the figures of `signoff sim signoff/whexa.toml pfdcp --corner CORNER --samples 0` for each corner, on the schematic before the cells were drawn, with the detector's divider at 0.42/1.0 um. The figures on the extracted cells, and the mismatch run, are given in the datasheet (section 6.3).

| Figure | tt | ss | ff |
|---|---|---|---|
| Control window (V) | 0.26 to 1.53 | 0.28 to 1.44 | 0.23 to 1.63 |
| vctrl at low, mid, high (V) | 0.387, 0.895, 1.403 | 0.396, 0.860, 1.324 | 0.370, 0.930, 1.490 |
| Icp at mid window (uA) | 21.96 | 17.67 | 27.54 |
| Mean gain at mid window | 1.120 | 1.087 | 1.173 |
| Gain error, worst of three vctrl (%) | 12.1 | 9.3 | 14.3 |
| Static error at low, mid, high vctrl (ps) | -2.6, 0.7, 12.5 | 10.7, -1.7, -0.5 | -2.5, 3.7, 19.5 |
| fb edge, 20 to 80 % (ps) | 59.6 | 70.5 | 50.3 |
| Static error, ref at 180 ps and at 12 ps (ps) | 16.6, -12.4 | 23.4, -17.0 | 11.0, -5.9 |
| Static error, worst case (ps) | 16.6 | 23.4 | 19.5 |
| One-shot peak at node x (V) | 1.647 | 1.633 | 1.619 |
| Buffer threshold (V) | 0.872 | 0.868 | 0.881 |
| One-shot margin (mV) | -775 | -765 | -737 |
| Overlap at zero error (ps) | 260 | 371 | 170 |
| Cases with the wrong sign | 0 | 0 | 0 |

The gain is highest at the smallest errors (1.26 at -10 ps and 1.17 at +10 ps at tt, mid window) and falls to 1.00 at 1 ns, because the one-shot is still a slight runt when the reset ends. The run at ff took 246 s of CPU time.

The mean pump current into vctrl at each phase error, from the same run at tt and mid window, is listed below. A positive current raises vctrl.

| Case | Current (uA) | Case | Current (uA) |
|---|---|---|---|
| +0.5 ns | -0.58 | -0.5 ns | 0.44 |
| +2 ns | -2.20 | -2 ns | 2.14 |
| +5 ns | -5.46 | -5 ns | 5.48 |
| +10 ns | -10.85 | -10 ns | 10.89 |
| +15 ns | -16.23 | -15 ns | 16.43 |
| +19 ns | -20.54 | -19 ns | 20.76 |
| fb 10 % slow | -10.80 | fb 10 % fast | 10.88 |

## 4. Layout

Both blocks are drawn by klayout.db scripts (layout/pfd.py and layout/cp.py, with the device primitives of layout/devices.py and layout/passives.py), and `make layout` writes build/gds/pfd.gds and build/gds/cp.gds. Magic's extraction (capacitance only) is written with one instance a finger, so layout/reduce.py merges the parallel fingers of each device into one instance with m before the benches simulate it. signoff/pfdcp.toml signs off both cells with DRC in the kit's KLayout deck and Magic's rules, LVS, extraction and the pfdcp bench on the extracted netlists, and signoff/whexa.toml simulates the same netlists in every bench of the synthesiser.

![Detector layout](img/pfd_layout.png)

The detector is one NMOS row over a vss tap rail and one PMOS row under a vdd tap rail, with a track channel between them, inside a ptap guard ring. The dn half is the mirror image of the up half, so the two one-shot nodes carry the same wiring (3.85 fF each). The four outputs leave on met2 at the top edge in the order up_b, up, dn, dn_b, each a straight line of the same length from its driver.

![Pump layout](img/cp_layout.png)

The pump is built in rows from the detector's side up: the cascodes with the steering switches and the dummy branch, the source and sink mirrors with their enable switches, the bias and reference amplifier with the dummy-node buffer and the replica, the hold buffer's NMOS half with the hold switches, its PMOS half, and the resistor strings with the three MIM capacitors. The PMOS source, its cascode and the master are placed common-centroid (xpm, xpn, xps, xps, xpn, xpm) with dummies at both ends, and the NMOS sink likewise. Each switch pair is drawn as one finger of each device side by side with end dummies. vctrl, pc and nc run between grounded tracks, and vctrl and vc1 leave at the top edge, away from the detector. Each group has its own guard ring, only vss taps the substrate, and the replica's lvt PMOS has its own well tied to hfb. The divider and hold-reference segments are interleaved so that they track. The divider's switch and its diode sit at the end of the resistor row, beyond the MIM capacitors, so that no device of the earlier rows moved when they were added.

The table gives the size and extracted wiring of each cell. The pfd row comes from `signoff run signoff/pfdcp.toml` in `.ci/run` on a clean clone of commit 31e5adc, and the cp row from a development run of the same command on the working tree on top of commit 4e975d3, with the divider's switch drawn (SIGNOFF PASS).

| Cell | Size (um) | Area (um2) | Wiring capacitance (fF) | Devices matched by LVS |
|---|---|---|---|---|
| pfd | 56.3 x 10.9 | 613 | 98.5 | 50 |
| cp | 164.1 x 237.7 | 39 018 | 1 652 | 88 |

The pfdcp bench of that run gave the figures below beside those of the `.ci/run` of commit 31e5adc. Icp rose by 0.12 % with vref. The gain error moved by up to 1 point, about as much as the other switches tried moved it in development runs (16.8 to 20.8 % at tt, note on the pump reference divider in power-down), and every row is still met.

| Figure | tt | ss | ff | tt, ss, ff before |
|---|---|---|---|---|
| Gain departure from its mean (%) | 18.49 | 14.28 | 21.01 | 17.49, 14.04, 20.38 |
| Static error (ps) | 32.48 | 35.42 | 34.47 | 32.35, 35.40, 34.56 |
| Overlap at zero error (ps) | 305.0 | 465.5 | 214.0 | 306.0, 457.5, 214.5 |
| Icp at mid-window (uA) | 21.963 | 17.681 | 27.525 | 21.934 at tt (development run of commit 4e975d3) |
| Wrong-sign cases | 0 | 0 | 0 | 0, 0, 0 |

## 5. Integration

The following points apply when the blocks are connected in the loop:

- Phase error is positive when ref leads fb. In the top's pairing a positive error draws current out of vctrl.
- mean_current_curve() in benches/pfdcp.py returns the mean pump current against phase error and at 10 % frequency offset, for the cold-start model. pump_currents() and control_window() give the pump's DC currents on the bias cell and its control window.
- The hold voltage tracks the threshold of the ring's lvt loads (l = 0.35 um). The ring's load must keep that device type and length for the hold voltage to fix its overdrive.
- The filter's resistor must be built from the same res_high_po segment (w = 1.41 um, l = 18.33 um) so that Icp R tracks it.
- The kit's MOSFET and MIM models ignore mult=, so m= is used for every multiplied kit device.
- The pump needs the bias cell's 10 uA on ib_cp before en or hold is raised.
- With the bias cell off, the pump and the bias cell draw 1.0 to 47.6 nA (DC runs of their schematics at 1.8 V over corners and temperature), since the reference divider, the masters, the hold buffer and the hold divider are all switched off.

## 6. Limitations

The reset one-shot is not held below the buffer threshold, so pfd_one_shot is not met. Three attempts at holding it there are recorded in the note on the reset one-shot held below the buffer threshold, and each either left a dead zone or missed detector_gain.

The bench places the reference edges from a first run of the counters alone, but fb can land up to 25 ps away from that time in a later run. Every figure therefore uses the measured crossings, and the zero-error case can sit that far from zero. The dummy-node buffer cannot follow vctrl below about 0.45 V, so the low measurement point keeps the dummy node up to 65 mV above vctrl. In a mismatch sample, which the model header marks, the bench measures the static error alone. It skips the buffer threshold, the sign curve, the gains, the one-shot and the overlap, and ends each charge run before its +-1000 ps cases, which lie far outside the 150 ps within which the row needs a sign change (doc/notes/pfdcp-cpu-time.md). The hold path is exercised by its own bench (benches/hold.py). The crossings of process and temperature have not been run on this bench. The ten mismatch samples at tt gave worst static errors of 15.2 to 45.5 ps on the schematic (`signoff run signoff/whexa.toml`, commit ff4a775); the figures on the extracted cells are in the datasheet (section 6.3).
