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

RESULTS_TABLE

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
