* ==============================================================================
* lpf.spice   Second-order passive loop filter
* ==============================================================================
.subckt lpf vctrl vc1 vss

* ------------------------------------------------------------------ zero resistor
* One segment of the pump's V/R reference, which stacks four, so Icp R tracks
* over corners.
xr    vctrl  vc1    vss  sky130_fd_pr__res_high_po  w=1.41  l=16.2   $ 4.0 kOhm at tt

* ------------------------------------------------------------------ capacitors
xc1  vc1    vss    sky130_fd_pr__cap_mim_m3_1  w=30  l=30  m=193  $ C1 350 pF, zero at fc/14
xc2  vctrl  vss    sky130_fd_pr__cap_mim_m3_1  w=27.7 l=27.7 m=4    $ C2 6.2 pF, pole at 4 fc

* ------------------------------------------------------------------ wire loads
cw_vctrl  vctrl  vss  20f   $ 200 um of met2 to the pump and ring
cw_vc1    vc1    vss  30f   $ spans the C1 array
.ends lpf
