# Whexa

Whexa is an integer-N clock synthesiser IP for the PHY of a wide stacked-memory interface, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 16 to 24 to give 0.8 to 1.2 GHz. A precharged phase-frequency detector with the variable pulse-height circuit drives a cascoded charge pump into a second-order passive filter. The filter voltage tunes a three-stage differential ring with symmetric loads, whose band is set by a 4-bit bank of switched MIM capacitors. A CML-to-CMOS converter feeds the output and a TSPC pulse-swallow divider (4/5 prescaler with program and swallow counters). Every analog block is a hand-written SPICE subcircuit on the PDK's devices.

```
            +-----+ up  +----+      +-----+ vctrl +--------------+   +----------+--> clk_out
ref_clk --->| pfd |---->| cp |----->| lpf |------>| vco (ring,   |-->| cml2cmos |
        +-->|     | dn  |    |<-hold|     |       | 16 bands)    |   |          |--+
        |   +-----+---->+----+      +-----+       +--------------+   +----------+  |
        |        fb_clk                                 ^ band[3:0]                 |
        +-------------------------------------+  +------+---------+   +-----------v--+
                                              +--| counters (P,S) |<--| prescaler 4/5|
     bias (beta multiplier) -> every block       +------+---------+   +--------------+
```

## Results

The table gives the closed-loop figures of the sign-off run (`signoff run signoff/whexa.toml`) of the commit that introduced them, on the schematic with junction areas and estimated wire loads. The loop bench runs the whole synthesiser on transistors at N = 20 after a 0.5 ns phase step.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lock_typical, phase error from cycle 40 (ps) | at most 50 at tt | 48.0 | | | met |
| lock, phase error from cycle 40 (ps) | at most 50 | 48.0 | 65.3 | 46.0 | not met at ss |
| lock_step, error at the first compared edge (ps) | 450 to 550 | 500.2 | 499.6 | 499.4 | met |
| lock_hold, cycles after cycle 40 | at least 20 | 32 | 32 | 32 | met |
| power at 1.0 GHz (mW) | at most 9 at tt | 4.02 | 3.13 | 5.75 | met |
| Kvco/N at the lock point (MHz/V) | | 111.8 | 109.2 | 100.7 | |
| CPU time of the step run (s) | | 603 | 565 | 686 | |

The loop filter and pump are built as follows at tt. Icp is from the pump bench (benches/pfdcp_bench.py) and R, C1 and C2 from the filter bench (benches/filter_bench.py), both development runs on the schematic. Section 3 of doc/datasheet.md gives every corner.

| Element | Value at tt |
|---|---|
| Icp, up and dn | 24.60 uA, 24.64 uA |
| R (res_high_po, 1.41/16.2 um) | 4.009 kOhm |
| C1 (cap_mim_m3_1) | 350.9 pF |
| C2 (cap_mim_m3_1) | 6.23 pF |

The block benches below are development runs on the schematic, outside sign-off, so their rows stay open in signoff/pending until the benches join the sign-off configuration.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency in the window (MHz) | at most 800 | 174 | 97 | 341 | benches/vco_bench.py |
| Highest frequency in the window (MHz) | at least 1200 | 2728 | 1833 | 4399 | benches/vco_bench.py |
| Detector-and-pump gain error (%) | at most 25 | 2.7 | 3.5 | 2.5 | benches/pfdcp_bench.py |
| Static phase error, pump bench alone (ps) | at most 150 | 6.4 | 9.8 | 6.4 | benches/pfdcp_bench.py |

The phase-domain model, the control logic, the drawn PFD and pump, and the spur bench are not built yet. The lock transient at tt from the same sign-off run is shown below (doc/img/lock_transient.png, made by doc/plots/lock_transient.py).

![Lock transient at tt](doc/img/lock_transient.png)

Rows not met or not built yet are listed in signoff/pending, which CI prints.

## Using the repository

The project needs ngspice, the SKY130 PDK under $PDK_ROOT, Python 3 with the packages in requirements.txt, and the sign-off tool `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the Python packages and runs the closed loop at tt on transistors, then prints its table |
| `make test` | unit tests, then `signoff run signoff/whexa.toml` over every corner |
| `make loop-behavioural` | the development loop with behavioural stand-ins (benches/behavioural), outside sign-off |
| `CORNER=ss make loop` | the closed loop at another corner |

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block; whexa.spice connects them |
| benches/ | the loop bench and the block benches, with their measuring code |
| benches/behavioural/ | behavioural stand-ins used only while developing the loop |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design-review findings, notes of design failures, plots |
| tests/ | unit tests of the measuring code and the netlist rules |
