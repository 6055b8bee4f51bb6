* ==============================================================================
* bias.spice   Behavioural bias cell for loop development
* ==============================================================================
.subckt bias vdd vss en ib_cp ib_vco ib_buf
bcp   ib_cp   vss  i = 10u * (v(en, vss) > 0.9 ? 1 : 0)
bvco  ib_vco  vss  i = 20u * (v(en, vss) > 0.9 ? 1 : 0)
bbuf  ib_buf  vss  i = 20u * (v(en, vss) > 0.9 ? 1 : 0)
.ends bias
