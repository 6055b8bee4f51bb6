* ==============================================================================
* pfd.spice   Behavioural tri-state detector for loop development
* ==============================================================================
.subckt pfd vdd vss ref fb en up up_b dn dn_b
aclk   [ref fb en]  [dref dfb den]  pfd_adc
ahigh  one  pfd_high
aup    one  dref  null  reset  qup  null  pfd_flop
adn    one  dfb   null  reset  qdn  null  pfd_flop
aboth  [qup qdn]  both  pfd_and
aoff   den  off  pfd_inv
areset [both off]  reset  pfd_or
aout   [qup qdn]  [up dn]  pfd_dac
ainvup qup  nup  pfd_inv
ainvdn qdn  ndn  pfd_inv
aoutb  [nup ndn]  [up_b dn_b]  pfd_dac

* Reset delay of 150 ps, near the transistor detector's one-shot
.model pfd_adc   adc_bridge(in_low=0.85 in_high=0.95)
.model pfd_high  d_pullup(load=1f)
.model pfd_flop  d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model pfd_and   d_and(rise_delay=150p fall_delay=10p)
.model pfd_inv   d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_or    d_or(rise_delay=1p fall_delay=1p)
.model pfd_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd
