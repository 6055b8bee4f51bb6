* ==============================================================================
* counters.spice   Behavioural divide-by-five for loop development
* ==============================================================================
* p and s are ignored: with the behavioural prescaler this is N = 20 only.
.subckt counters vdd vss clk p2 p1 p0 s2 s1 s0 rst mc fb
ain    [clk]  [dclk]  cnt_adc
adiv   dclk   dout    cnt_div
aout   [dout] [fb]    cnt_dac
rmc    mc     vss     10k
.model cnt_adc  adc_bridge(in_low=0.85 in_high=0.95)
.model cnt_div  d_fdiv(div_factor=5 high_cycles=2 rise_delay=20p fall_delay=20p)
.model cnt_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends counters
