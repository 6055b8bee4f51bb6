# PFD and charge pump

## 1. Design

### 1.1 Phase-frequency detector

The detector (pfd) is the precharged type with the variable pulse-height circuit of "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.1.3). Each channel has a precharged node A and a dynamic output node q_b. A rising input edge discharges q_b, and a weak PMOS keeper driven by q_b holds node A against leakage while the channel is set. A NOR of both q_b nodes resets node A in each channel once the later edge has arrived. Only rising edges of ref and fb count.

Each q_b drives a modified inverter with two series PMOS and a long NMOS voltage divider, then a phase buffer that gives a true and a complementary output. The divider lowers and slows the reset one-shot but still lets it cross the buffer threshold, so both pump switches turn on for about 400 ps at zero phase error and there is no dead zone. The reset path has a slow inverter pair so that the one-shot is complete before the reset ends.

The up buffer takes its true output from an inverter and its complement from a pass gate. The dn buffer has one extra inverter in front of the same pair, so its true output comes from the pass gate. The pass gate leads the inverter slightly, and this arrangement makes the PMOS and NMOS steering pairs lose the same conduction time. The width of the up pass gate trims the remaining static error.

### 1.2 Charge pump

The pump current is set by a reference voltage across four segments of the loop filter's resistor (res_high_po, w = 1.41 um, l = 16.2 um, 4.0 kOhm each), so Icp R = vref/4. The reference is a divider of vdd with nine equal res_high_po segments (vref = 2/9 vdd). A divider was chosen over a bias-derived voltage because its ratio holds over process and temperature, which leaves only the supply's 5 % in Icp R. A beta-multiplier voltage would move Icp R by far more over temperature. A PMOS-input amplifier forces vref across the resistor through an NMOS follower, and the current is mirrored through low-voltage cascodes to a PMOS source and an NMOS sink.

Current-steering switches route the source and the sink either to vctrl or to a dummy node. An NMOS-input follower with a low-threshold PMOS load holds the dummy node at vctrl from about 0.45 V to the top of the window, and a 1 pF capacitor on the dummy node absorbs the current the follower cannot supply during a pulse. The en pin opens series switches at the foot of the source and the sink, so vctrl is not disturbed while the pump is off.

When hold is high, a diode-connected sky130_fd_pr__pfet_01v8_lvt replica (w = 0.42 um, l = 0.35 um, 15 uA) sets the hold voltage. A symmetric amplifier with tenfold output mirrors buffers it onto a hold bus, and separate NMOS switches connect the bus to vctrl and to vc1. The buffer and the replica draw current only while hold is high.

## 2. Ports

The detector's ports are listed below in subcircuit order.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref | input | reference clock, rising edges compared |
| fb | input | divided clock, rising edges compared |
| up, up_b | output | high (low) while ref leads, for the PMOS steering pair |
| dn, dn_b | output | high (low) while fb leads, for the NMOS steering pair |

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

The table gives the figures printed by benches/pfdcp_bench.py on the schematic, with an ideal 10 uA sink on ib_cp in place of the bias cell. Gains are the net charge per reference cycle, less the charge at zero error, divided by Icp and the phase error. They are taken at 12 errors from 10 ps to 1 ns of both signs at the window middle, and at 10, 100 and 1000 ps of both signs at 10 % of the window inside each end. Static error is the phase error at which the net charge is zero, positive when ref must lead.

| Figure | tt | ss | ff |
|---|---|---|---|
| Control window (V) | 0.27 to 1.51 | 0.30 to 1.42 | 0.24 to 1.61 |
| Icp up, dn at mid window (uA) | 24.60, 24.64 | 19.82, 19.83 | 30.75, 30.89 |
| Icp R (V) | 0.0987 | 0.0937 | 0.1034 |
| Gain, mean at mid window | 1.018 | 1.015 | 1.023 |
| Gain error, worst of three vctrl (%) | 2.7 | 3.5 | 2.5 |
| Static error at low, mid, high vctrl (ps) | 4.8, 6.4, -1.0 | -4.0, 9.8, 7.2 | -0.6, 1.0, -6.4 |
| Hold voltage (V) | 0.807 | 0.632 | 0.974 |
| vctrl, vc1 less hold voltage after 2 us (mV) | 0.57, 0.54 | -1.09, -1.95 | -0.89, -0.93 |
| PFD power at 50 MHz (mW) | 0.024 | 0.022 | 0.026 |
| Pump power, hold low (mW) | 0.243 | 0.204 | 0.295 |
| Pump power during hold (mW) | 0.79 | 0.50 | 0.94 |

The low and high vctrl are 0.39 V and 1.39 V at tt, 0.41 V and 1.31 V at ss, and 0.38 V and 1.47 V at ff. The decks run at reltol = 1e-4, since a 10 ps error moves only 0.25 fC per cycle. The bench takes 134 s (tt), 156 s (ss) and 121 s (ff) of CPU time.

## 4. Integration

The following points apply when the blocks are connected in the loop:

- Phase error is positive when ref leads fb, and a positive error raises vctrl.
- The hold voltage is a replica of the ring's load at 36 uA per um of width and l = 0.35 um. It gives an overdrive near 0.5 V at tt (|Vtp| extrapolated at low drain voltage is 0.51 V), and the ring's load must use the same length and current density for the hold voltage to land at mid band.
- The filter's resistor should be built from the same res_high_po segment (w = 1.41 um, l = 16.2 um) so that Icp R tracks it.
- The kit's MOSFET and MIM models ignore mult=, so m= is used for every multiplied kit device.
- The pump needs the bias cell's 10 uA on ib_cp before en or hold is raised.

## 5. Limitations

The hold error at ss is 1.1 mV on vctrl and 2.0 mV on vc1 after 2 us, slightly over the 1 mV target, because the buffer is still settling. Icp R is 6.3 % low at ss and 3.4 % high at ff, mostly from the supply, within the 8 % share. The dummy-node follower cannot go below about 0.45 V, which leaves the dummy node up to 60 mV above vctrl at the low measurement points, where the static error is still under 5 ps. Frequency detection with missing edges, the mismatch run and the supply crossings have not been simulated. In the closed loop the pump runs from the real bias cell (section 4 of doc/datasheet.md).
