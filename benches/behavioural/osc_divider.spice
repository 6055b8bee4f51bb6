* ==============================================================================
* osc_divider.spice   Oscillator and divider stand-in for the settling run
* ==============================================================================
* f0 and kvco are the ring's frequency at vctrl = v0 and its gain, measured on
* transistors at the run's corner. The ring speeds up as vctrl falls.
.subckt osc_divider vdd vss vctrl ib_vco ib_buf fb_clk clk_out f0=1e9 v0=0.9 kvco=2e9 n=20 sharp=140

* ------------------------------------------------------------------ phase
* Excess phase in ring cycles on a 1 pF integrator, zero at vctrl = v0
bdev   vss  dev  i = 1e-12 * (time > 0 ? 1 : 0) * kvco * (v0 - v(vctrl, vss))
cdev   dev  vss  1p
rdev   dev  vss  1e15

* ------------------------------------------------------------------ divided clock
* sharp sets a 10-90 % edge of about 50 ps at 50 MHz, near the counters' own
bfb    fb_clk   vss  v = v(vdd, vss) * 0.5 * (1 + tanh(sharp * sin(2 * pi * (f0 * time + v(dev)) / n)))
rout   clk_out  vss  1k

* ------------------------------------------------------------------ bias loads
* 20 uA each from the bias cell, with its cascodes' drains near mid supply
rvco   ib_vco   vdd  45k
rbuf   ib_buf   vdd  45k
.ends osc_divider
