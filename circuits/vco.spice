* ==============================================================================
* vco.spice   Three-stage symmetric-load ring with band bank
* ==============================================================================

* ------------------------------------------------------------------ delay stage
* Each load is a diode-connected lvt PMOS beside one whose gate is vctrl.
* Their L of 0.35 um is shared with the pump's hold-voltage replica.
.subckt vco_stage vdd vss in_p in_n out_p out_n vctrl vbn
xin_p  out_n  in_p   tail  vss  sky130_fd_pr__nfet_01v8      w=8   l=0.15  as=2.32  ad=2.32  ps=16.58  pd=16.58
xin_n  out_p  in_n   tail  vss  sky130_fd_pr__nfet_01v8      w=8   l=0.15  as=2.32  ad=2.32  ps=16.58  pd=16.58
xtail  tail   vbn    vss   vss  sky130_fd_pr__nfet_01v8      w=24  l=0.5   as=6.96  ad=6.96  ps=48.58  pd=48.58
xdp    out_p  out_p  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35  as=1.74  ad=1.74  ps=12.58  pd=12.58
xcp    out_p  vctrl  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35  as=1.74  ad=1.74  ps=12.58  pd=12.58
xdn    out_n  out_n  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35  as=1.74  ad=1.74  ps=12.58  pd=12.58
xcn    out_n  vctrl  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6   l=0.35  as=1.74  ad=1.74  ps=12.58  pd=12.58
.ends vco_stage

* ------------------------------------------------------------------ band bank
* Binary-weighted MIM units of 2.72 um, each with its switch to vss. A set
* bit switches its capacitor in, so band 0 is the fastest. The node has no
* fixed capacitor, because the drawn ring's wiring already loads band 0 more
* than the band plan allows.
* A clear bit leaves its bottom plate to a weak PMOS pull-up, which fixes its
* DC level. Left floating, the plate drifted after start-up and moved the
* frequency by 0.2 % over 500 ns at a fixed vctrl.
* Each switch is 0.8 um a unit. In band 0 every switch is open and its drain
* junction still loads the node through the capacitor, so halving the switches
* of 1.6 um a unit raised band 0 by about 10 %; switches of 0.6 um or less
* stopped the ring at the control window's fast end.
.subckt vco_bank vdd vss node band3 band2 band1 band0
xcap3  node  bot3   sky130_fd_pr__cap_mim_m3_1  w=5.59  l=11.33
xsw3   bot3  band3  vss  vss  sky130_fd_pr__nfet_01v8  w=6.4   l=0.15  as=1.86  ad=1.86  ps=13.38  pd=13.38
xpu3   bot3  band3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     as=0.12  ad=0.12  ps=1.42   pd=1.42   $ about 60 kOhm, far above the plate's reactance
xcap2  node  bot2   sky130_fd_pr__cap_mim_m3_1  w=5.59  l=5.59
xsw2   bot2  band2  vss  vss  sky130_fd_pr__nfet_01v8  w=3.2   l=0.15  as=0.93  ad=0.93  ps=6.98   pd=6.98
xpu2   bot2  band2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     as=0.12  ad=0.12  ps=1.42   pd=1.42
xcap1  node  bot1   sky130_fd_pr__cap_mim_m3_1  w=2.72  l=5.59
xsw1   bot1  band1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.6   l=0.15  as=0.46  ad=0.46  ps=3.78   pd=3.78
xpu1   bot1  band1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     as=0.12  ad=0.12  ps=1.42   pd=1.42
xcap0  node  bot0   sky130_fd_pr__cap_mim_m3_1  w=2.72  l=2.72
xsw0   bot0  band0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.8   l=0.15  as=0.23  ad=0.23  ps=2.18   pd=2.18
xpu0   bot0  band0  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=2     as=0.12  ad=0.12  ps=1.42   pd=1.42
.ends vco_bank

* Every phase of the ring is a port: out_p and out_n drive the converter, and
* the stage outputs n1p, n1n, n2p and n2n are brought out, drawn alike, for
* the strobe path.
.subckt vco vdd vss vctrl band3 band2 band1 band0 en ib_vco out_p out_n n1p n1n n2p n2n

* ------------------------------------------------------------------ enable
xenp  en_b  en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xenn  en_b  en  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* ------------------------------------------------------------------ ring
xs1  vdd  vss  out_n  out_p  n1p    n1n    vctrl  vbn  vco_stage
xs2  vdd  vss  n1p    n1n    n2p    n2n    vctrl  vbn  vco_stage
xs3  vdd  vss  n2p    n2n    out_p  out_n  vctrl  vbn  vco_stage

* ------------------------------------------------------------------ band banks
xb_n1p    vdd  vss  n1p    band3  band2  band1  band0  vco_bank
xb_n1n    vdd  vss  n1n    band3  band2  band1  band0  vco_bank
xb_n2p    vdd  vss  n2p    band3  band2  band1  band0  vco_bank
xb_n2n    vdd  vss  n2n    band3  band2  band1  band0  vco_bank
xb_out_p  vdd  vss  out_p  band3  band2  band1  band0  vco_bank
xb_out_n  vdd  vss  out_n  band3  band2  band1  band0  vco_bank

* ------------------------------------------------------------------ parked outputs
* Only the p side is pulled up. Its extra drain capacitance turns the
* common-mode fall at en's rise into a differential step that starts the ring.
xpark_n1p    n1p    en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xpark_n2p    n2p    en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xpark_out_p  out_p  en  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* ------------------------------------------------------------------ bias input
xib    ib_vco  ib_vco  vdd    vdd  sky130_fd_pr__pfet_01v8  w=8   l=1     as=2.32  ad=2.32  ps=16.58  pd=16.58
xmt    atail   ib_vco  vdd    vdd  sky130_fd_pr__pfet_01v8  w=32  l=1     as=9.28  ad=9.28  ps=64.58  pd=64.58
xmten  asrc    en_b    atail  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.15  as=2.32  ad=2.32  ps=16.58  pd=16.58

* ------------------------------------------------------------------ replica amplifier
* The wide lvt pair and the tail's low overdrive keep the amplifier in
* saturation up to vctrl = 1.2 V. A narrower pair starved the tail there and
* left the replica loop tens of nanoseconds from settling.
* The amplifier runs at four times ib_vco, which lowers its share of the
* noise on vbn. A 4 um mirror was quieter, but it made the replica loop
* settle 50 % slower.
xa1     amir  rep    asrc  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   as=9.28  ad=9.28  ps=64.58  pd=64.58
xa2     vbn   vctrl  asrc  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5   as=9.28  ad=9.28  ps=64.58  pd=64.58
xa3     amir  amir   vss   vss  sky130_fd_pr__nfet_01v8      w=16    l=2     as=4.64  ad=4.64  ps=32.58  pd=32.58
xa4     vbn   amir   vss   vss  sky130_fd_pr__nfet_01v8      w=16    l=2     as=4.64  ad=4.64  ps=32.58  pd=32.58
xvboff  vbn   en_b   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42

* ------------------------------------------------------------------ replica half cell
* Sixteen quarter-size units in parallel, with the input fully on. The
* amplifier sets the tail current at which this output, and so every stage's
* low level, equals vctrl. Noise on vbn moves all three tails at once, so the
* replica is large to hold down its flicker on vbn.
xrin  rep    vdd    rtail  vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   m=16
xrt   rtail  vbn    vss    vss  sky130_fd_pr__nfet_01v8      w=6    l=0.5   as=1.74  ad=1.74  ps=12.58  pd=12.58  m=16  $ same unit as the ring tails, so the two track at every current
xrd   rep    rep    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=0.35  as=0.44  ad=0.44  ps=3.58   pd=3.58   m=16
xrc   rep    vctrl  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.5  l=0.35  as=0.44  ad=0.44  ps=3.58   pd=3.58   m=16

.ends vco
