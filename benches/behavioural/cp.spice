* ==============================================================================
* cp.spice   Behavioural charge pump for loop development
* ==============================================================================
.subckt cp vdd vss up up_b dn dn_b vctrl vc1 ib_cp en hold
.param icp=25u vhold=0.85 rhold=1k
bsrc   vdd    vctrl  i = icp * (v(up, vss) > 0.9 ? 1 : 0) * (v(en, vss) > 0.9 ? 1 : 0)
bsink  vctrl  vss    i = icp * (v(dn, vss) > 0.9 ? 1 : 0) * (v(en, vss) > 0.9 ? 1 : 0)
bhold  vctrl  vss    i = (v(hold, vss) > 0.9 ? 1 : 0) * (v(vctrl, vss) - vhold) / rhold
bhold1 vc1    vss    i = (v(hold, vss) > 0.9 ? 1 : 0) * (v(vc1, vss) - vhold) / rhold
rload  ib_cp  vdd    70k
.ends cp
