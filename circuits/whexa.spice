* ==============================================================================
* whexa.spice   Synthesiser top, every block connected
* ==============================================================================
.subckt whexa vdd vss ref_clk bias_en en pump_en hold div_rst bypass band3 band2 band1 band0
+ p2 p1 p0 s2 s1 s0 clk_out fb_clk phase_wide

* ------------------------------------------------------------------ bias
xbias  vdd vss bias_en ib_cp ib_vco ib_buf  bias

* ------------------------------------------------------------------ detector and pump
* The ring speeds up as vctrl falls, so the detector's up pulse (reference
* leading) drives the pump's sink and its dn pulse drives the source.
xpfd   vdd vss ref_clk fb_clk en up up_b dn dn_b  pfd
xcp    vdd vss dn dn_b up up_b vctrl vc1 ib_cp pump_en hold  cp
xlpf   vctrl vc1 vss  lpf

* ------------------------------------------------------------------ phase window
xwin   vdd vss up dn ref_clk en phase_wide  phasewin

* ------------------------------------------------------------------ oscillator
* The stage outputs ring_n1p to ring_n2n are the strobe path's, and no block
* loads them yet.
xvco   vdd vss vctrl band3 band2 band1 band0 en ib_vco ring_p ring_n ring_n1p ring_n1n ring_n2p ring_n2n  vco
xbuf   vdd vss ring_p ring_n ib_buf en bypass ref_clk clk_div clk_out  cml2cmos

* ------------------------------------------------------------------ divider
xpre   vdd vss clk_div mc en pre_out  prescaler
xcnt   vdd vss pre_out p2 p1 p0 s2 s1 s0 div_rst mc fb_clk  counters

* ------------------------------------------------------------------ wire loads
cw_ref_clk  ref_clk  vss  15f   $ pad side to the detector and bypass mux
cw_fb_clk   fb_clk   vss  20f   $ counters to detector and logic
cw_clk_div  clk_div  vss  10f
.ends whexa
