* ==============================================================================
* prescaler.spice   Behavioural divide-by-four for loop development
* ==============================================================================
* mc and en are ignored: the behavioural pair divides by 4 and by 5, which is N = 20.
.subckt prescaler vdd vss clk mc en out
ain    [clk]  [dclk]  pre_adc
adiv   dclk   dout    pre_div
aout   [dout] [out]   pre_dac
.model pre_adc  adc_bridge(in_low=0.85 in_high=0.95)
.model pre_div  d_fdiv(div_factor=4 high_cycles=2 rise_delay=20p fall_delay=20p)
.model pre_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends prescaler
