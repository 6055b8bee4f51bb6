* ==============================================================================
* vclamp.spice   Control-voltage clamp that tracks the hold voltage
* ==============================================================================

* ------------------------------------------------------------------ comparison amplifier
* Symmetric amplifier whose output swings to either rail, high while inp is
* above inm, so the clamp device it drives is fully off inside the window.
.subckt vclamp_amp vdd vss inp inm out nbias
xt    tail  nbias  vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2     as=0.58  ad=0.58  ps=4.58   pd=4.58   $ same unit as the bias diode
xi1   d1    inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   as=1.16  ad=1.16  ps=8.58   pd=8.58   $ low Vgs leaves the tail in saturation at ss and -40 C
xi2   d2    inm    tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   as=1.16  ad=1.16  ps=8.58   pd=8.58
xp1   d1    d1     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.5   as=0.58  ad=0.58  ps=4.58   pd=4.58
xp2   d2    d2     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.5   as=0.58  ad=0.58  ps=4.58   pd=4.58
xp3   out   d1     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.5   as=0.58  ad=0.58  ps=4.58   pd=4.58   $ unity mirrors keep the gain near 60
xp4   m     d2     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.5   as=0.58  ad=0.58  ps=4.58   pd=4.58
xn1   m     m      vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1     as=0.29  ad=0.29  ps=2.58   pd=2.58
xn2   out   m      vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=1     as=0.29  ad=0.29  ps=2.58   pd=2.58
.ends vclamp_amp

.subckt vclamp vdd vss vctrl en

* ------------------------------------------------------------------ enable
xpei  en_b   en     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26   pd=2.26
xnei  en_b   en     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42

* ------------------------------------------------------------------ bias
xpbs  bt     en_b   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58
xrb   bt     nbias  vss   sky130_fd_pr__res_high_po_0p35    l=430                                              $ 400 kOhm, about 3 uA at tt
xnb   nbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2     as=0.58  ad=0.58  ps=4.58   pd=4.58
xnbk  nbias  en_b   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42
xnpf  pbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2     as=0.58  ad=0.58  ps=4.58   pd=4.58
xppf  pbias  pbias  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=2     as=0.58  ad=0.58  ps=4.58   pd=4.58
xppk  pbias  en     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42

* ------------------------------------------------------------------ load replica
* Same device, well and current density as the pump's hold replica, so vf sits
* one Vgs above vctrl as 5/8 vdd sits one Vgs above the hold voltage.
xpfs  vf     pbias  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2     l=2     as=0.58  ad=0.58  ps=4.58   pd=4.58
xpff  vss    vctrl  vf    vf   sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  as=1.16  ad=1.16  ps=8.58   pd=8.58

* ------------------------------------------------------------------ window levels
* Taps at 0.72 vdd and vdd/2, which put the window 0.17 V above and 0.23 V
* below the hold voltage at 1.8 V.
xrs1  vdd    th     vss   sky130_fd_pr__res_high_po_0p35    l=112
xrs2  th     tl     vss   sky130_fd_pr__res_high_po_0p35    l=88
xrs3  tl     ts     vss   sky130_fd_pr__res_high_po_0p35    l=200
xnts  ts     en     vss   vss  sky130_fd_pr__nfet_01v8      w=4     l=0.15  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ wide, so the taps move by under 5 mV

* ------------------------------------------------------------------ amplifiers
xah   vdd  vss  vf  th  gdn  nbias  vclamp_amp
xal   vdd  vss  vf  tl  gup  nbias  vclamp_amp

* ------------------------------------------------------------------ clamp devices
* The gate capacitors set the dominant pole. The filter's zero resistor is
* all that loads vctrl above 50 kHz, so the loop must cross unity near 1 MHz.
xndn  vctrl  gdn    vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=2     as=0.29  ad=0.29  ps=2.58   pd=2.58   $ about 100 uA at full gate drive
xpup  vctrl  gup    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=2     as=1.16  ad=1.16  ps=8.58   pd=8.58
xcdn  gdn    vss    sky130_fd_pr__cap_mim_m3_1  w=32 l=32
xcup  gup    vdd    sky130_fd_pr__cap_mim_m3_1  w=32 l=32

* ------------------------------------------------------------------ parked gates
xndk  gdn    en_b   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42
xpuk  gup    en     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42
.ends vclamp
