* ==============================================================================
* lpf.spice   Second-order passive loop filter
* ==============================================================================
.subckt lpf vctrl vc1 vss

* ------------------------------------------------------------------ zero resistor
* One segment of the pump's V/R reference, which stacks four, so Icp R tracks
* over corners. A change of length here must be made there too.
xr    vctrl  vc1    vss  sky130_fd_pr__res_high_po_1p41  l=18.33               $ 4.50 kOhm at tt

* ------------------------------------------------------------------ capacitors
xc1   vc1    vss    sky130_fd_pr__cap_mim_m3_1      w=30    l=30    m=385  $ C1 700 pF, 1.82 pF a unit
xc2   vctrl  vss    sky130_fd_pr__cap_mim_m3_1      w=27.8  l=27.8  m=4    $ C2 6.25 pF

* ------------------------------------------------------------------ wire loads
cw_vctrl  vctrl  vss  20f   $ 200 um of met2 to the pump and ring
cw_vc1    vc1    vss  40f   $ spans the C1 array
.ends lpf
