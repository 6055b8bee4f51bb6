* ==============================================================================
* cml2cmos.spice   Behavioural limiting converter for loop development
* ==============================================================================
.subckt cml2cmos vdd vss in_p in_n ib_buf en bypass ref clk_div clk_out
bdiv   clk_div  vss  v = (v(en, vss) > 0.9 ? 1 : 0) * 0.9 * (1 + tanh(20 * v(in_p, in_n)))
bout   clk_out  vss  v = (v(en, vss) > 0.9 ? 1 : 0) * (v(bypass, vss) > 0.9 ? v(ref, vss) : 0.9 * (1 + tanh(20 * v(in_p, in_n))))
rload  ib_buf   vdd  35k
.ends cml2cmos
