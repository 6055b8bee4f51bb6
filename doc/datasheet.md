# Whexa datasheet

## 1. Design

Whexa multiplies a 50 MHz reference by N = 16 to 24 (N = 4P + S) to give 0.8 to 1.2 GHz on SKY130 at 1.8 V. The detector is the precharged PFD with the modified inverter and voltage-divider transistors of "Phase Frequency Detector and Charge Pump for Low Jitter PLL Applications" (section 2.1.3). It drives a cascoded charge pump with current-steering switches, whose current is a reference voltage across a res_high_po resistor matched to the loop filter's. The filter is a series res_high_po and cap_mim_m3_1 zero with a shunt cap_mim_m3_1. The oscillator is a three-stage differential ring of source-coupled cells with symmetric loads and a replica-bias amplifier, with a 4-bit bank of switched MIM capacitors on each of its six outputs. A CML-to-CMOS converter drives the output and a TSPC pulse-swallow divider. A beta-multiplier cell biases every block.

The ring speeds up as vctrl falls, so the detector's up output (reference leading) drives the pump's sink and its dn output drives the source. Every block is a hand-written subcircuit in circuits/, and circuits/whexa.spice connects them.

## 2. Ports

The top subcircuit, whexa, has the following ports. Digital inputs are static CMOS levels that the control logic will drive.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_clk | input | 50 MHz reference |
| bias_en | input | enables the bias cell, high at least 1 us before en |
| en | input | enables the ring and the converter |
| pump_en | input | enables the charge pump |
| hold | input | drives vctrl and vc1 to the replica hold voltage |
| div_rst | input | holds the counters in reset with fb_clk low |
| bypass | input | selects ref_clk onto clk_out |
| band3 to band0 | input | band of the ring, band 0 the fastest |
| p2 to p0, s2 to s0 | input | program and swallow counts, N = 4P + S |
| clk_out | output | synthesised clock, drives four clkbuf_4 inputs and 100 fF |
| fb_clk | output | divided clock, to the control logic |

## 3. Loop design point

The loop is sized from the oscillator gain measured in the closed-loop bench at its lock point, as Kvco/N = fref/Vov. The table gives the loop's elements as built. Icp comes from the pump bench (benches/pfdcp_bench.py) and R, C1 and C2 from the filter bench (benches/filter_bench.py), each on the schematic.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Kvco/N at the lock point (MHz/V) | 111.8 | 109.2 | 100.7 |
| Icp up, dn at mid window (uA) | 24.60, 24.64 | 19.82, 19.83 | 30.75, 30.89 |
| R (kOhm) | 4.009 | 4.727 | 3.356 |
| Icp R (V) | 0.0987 | 0.0937 | 0.1034 |
| C1 (pF) | 350.9 | 393.7 | 310.4 |
| C2 (pF) | 6.23 | 6.99 | 5.51 |

The Kvco/N row comes from the loop bench's secant search at N = 20 in the sign-off run. It is up to 12 % above the 100 MHz/V of the design point, which raises the loop gain by the same share. The product Icp R Kvco/N stays inside the 0.70 to 1.44 range that the filter tolerates.

## 4. Closed loop

The loop bench (benches/loop.py) runs the whole synthesiser on transistors at N = 20 (P = 4, S = 4). It first measures every band at mid window on the ring and converter, takes the band nearest 1 GHz, and searches the preset of vctrl with the pump held off until fb_clk, over its fifth to eighth edges, is within 0.03 % of 50 MHz. It then presets C1 and C2, raises en at 1 ns, keeps the pump off for five reference cycles while the ring settles, and places the reference's crossing 0.5 ns ahead of the fb edge measured in a pump-off run with the same reference edges. The phase error is the raw time from the reference edge to the fb edge at the detector's inputs, with nothing subtracted, over 73 compared cycles.

The table gives the loop bench's figures from the sign-off run (`signoff run signoff/whexa.toml`), on the schematic. CPU time is that of the step run alone, on one core. The whole bench took under 18 minutes a corner.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Band, preset vctrl (V) | | 5, 0.8599 | 1, 0.8373 | 14, 0.8490 |
| Preset frequency error (%) | within 0.03 | -0.0005 | 0.0091 | 0.0009 |
| Error at the first compared edge (ps) | 450 to 550 | 500.2 | 499.6 | 499.4 |
| Largest error from cycle 40 on (ps) | at most 50 | 48.0 | 65.3 | 46.0 |
| Cycles after cycle 40 | at least 20 | 32 | 32 | 32 |
| Supply power, last 20 cycles (mW) | at most 9 at tt | 4.02 | 3.13 | 5.75 |
| CPU time of the step run (s) | | 603 | 565 | 686 |

The error crosses zero by cycle 8 and undershoots to between -80 and -100 ps, then recovers slowly. The row lock is not met at ss, and the margin at tt is 2 ps. The loop settles with vctrl 0.1 to 0.3 mV above the preset from the pump-off runs, so it must also move C1 through R, and the recovery points to a static error of -17 to -31 ps, above what the pump bench measures alone. The attempts so far are recorded in doc/notes/lock-attempts.md.

![Lock transient at tt](img/lock_transient.png)

## 5. Blocks

The blocks' own benches are development benches, run outside sign-off on the schematic with junction areas and wire loads. Their results are given in doc/pfdcp.md (detector and pump) and doc/divider.md (divider), and summarised below with those of the bias cell and the oscillator.

### 5.1 Bias

The bias cell is a beta multiplier with a 4:1 NMOS ratio and a 9.2 kOhm res_high_po, with a start-up branch and cascoded NMOS sinks on its three outputs. The table gives the figures of benches/bias_bench.py.

| Figure | tt | ss | ff |
|---|---|---|---|
| ib_cp, ib_vco, ib_buf (uA) | 9.96, 20.08, 20.08 | 9.88, 20.01, 20.01 | 10.17, 20.38, 20.38 |
| Supply power with outputs loaded (uW) | 154 | 145 | 166 |
| Start-up from bias_en rising (ns) | 157 | 170 | 129 |

### 5.2 Oscillator and converter

Each ring stage is an 8/0.15 um NMOS pair on a 24/0.5 um tail, loaded by a diode-connected pfet_01v8_lvt of 6/0.35 um beside an equal one whose gate is vctrl. A quarter-size replica stage and its amplifier set the tails so that the low level of every stage equals vctrl. Each bank capacitor is switched to vss by an NMOS, and a clear bit holds its bottom plate at vdd through a weak PMOS. The table gives the figures of benches/vco_bench.py over a control window of 0.5 to 1.2 V, with the real prescaler on clk_div, four clkbuf_4 cells and 100 fF on clk_out, and ideal 20 uA sinks in place of the bias cell.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 0 at window low, mid, high (MHz) | 2728, 1666, 648 | 1833, 1088, 381 | 4399, 2838, 1211 |
| Band 15 at window low, mid, high (MHz) | 977, 539, 174 | 633, 336, 97 | 1648, 955, 341 |
| Smallest, largest band step (%) | 5.0, 10.4 | 5.3, 11.0 | 4.6, 10.3 |
| Band and vctrl at 1.000 GHz | 5, 0.861 V | 1, 0.837 V | 14, 0.850 V |
| Kvco/20 there (MHz/V) | 108.9 | 103.5 | 105.6 |
| Ring power at 1 GHz (mW) | 2.23 | 1.54 | 3.76 |
| Converter power at 1 GHz (mW) | 1.24 | 1.11 | 1.36 |

Every band tunes over the whole window, so adjacent bands overlap many times over. The bank's plate pull-ups (0.42/2 um, about 60 kOhm) were added after a frequency drift was found in the closed loop (doc/notes/vco-bank-plate-drift.md).

### 5.3 Detector and pump

The pump bench measures a detector-and-pump gain within 3.5 % of its mean for errors of 10 ps to 1 ns of both signs, at every corner, and a static error of at most 9.8 ps over the window. The voltage divider of the modified inverter lowers and slows the reset one-shot but does not hold it below the phase buffer's threshold, because holding it there left a dead zone. Both pump switches therefore conduct for about 400 ps at zero error. This departs from the specification's description of the detector and is listed in signoff/pending.

### 5.4 Divider

The prescaler is three TSPC flip-flops that divide by 4, or by 5 with mc high. The counters are TSPC too, with registered mc and fb outputs. The divider bench (benches/divider_bench.py) counted all ten P, S pairs of N = 16 to 24 at 0.4 and 2.6 GHz with no error at tt, driven through an inverter like the converter's last stage (4.0/2.0 um). The ss and ff runs counted without error too, but with a stronger 6.0/3.0 um driver. Only the 2.6 GHz cases at ss have been run again with the converter's driver, also without error. Together the prescaler and counters draw 0.19 mW at 1 GHz and N = 20 at tt.

## 6. Open items

signoff/pending lists every row of the specification that is not met or not built, with its reason. The control logic, the phase-domain model, the band, spur and pump benches in sign-off, the drawn PFD and pump and the four planted faults are not built yet.
