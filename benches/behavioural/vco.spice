* ==============================================================================
* vco.spice   Behavioural ring oscillator for loop development
* ==============================================================================
.subckt vco vdd vss vctrl band3 band2 band1 band0 en ib_vco out_p out_n
* f = fmid(band) (vdd - vctrl - vtp) / vov_mid, band 0 fastest
.param vtp=0.45 vov_mid=0.5 fmax=1.7e9 span=3
bcode  code   vss  v = 8*(v(band3)>0.9?1:0) + 4*(v(band2)>0.9?1:0) + 2*(v(band1)>0.9?1:0) + (v(band0)>0.9?1:0)
* Phase in cycles on a 1 pF integrator, with no current at the operating point
bfreq  vss    phase  i = 1e-12 * (time > 0 ? 1 : 0) * (v(en, vss) > 0.9 ? 1 : 0) * fmax * pow(span, -v(code)/15) * max(v(vdd, vctrl) - vtp, 0.05) / vov_mid
cphase phase  vss  1p
rphase phase  vss  1e15
bout_p out_p  vss  v = v(vdd, vss) - 0.45 + 0.45 * sin(2 * pi * v(phase))
bout_n out_n  vss  v = v(vdd, vss) - 0.45 - 0.45 * sin(2 * pi * v(phase))
rload  ib_vco vdd  35k
.ends vco
