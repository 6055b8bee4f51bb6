* ==============================================================================
* cp.spice   Cascode charge pump with V/R reference and hold
* ==============================================================================

.subckt cp vdd vss up up_b dn dn_b vctrl vc1 ib_cp en hold

* ------------------------------------------------------------------ control inverters
xpei  en_b   en     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnei  en_b   en     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xphi  hold_b hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnhi  hold_b hold   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ bias input
xpib  ib_cp  ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 10 uA diode
xpnt  ntail  ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnt  ntail  ntail  vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 10 uA diode for NMOS tails

* ------------------------------------------------------------------ reference voltage
* Divider of vdd with nine equal segments, so the reference is 2/9 vdd (0.40 V at tt).
* The string's foot is switched by a small copy of the pump's bias, so it conducts
* whenever the bias cell runs and only leaks in power-down. Gated by en or hold, the
* reference would restart at every rise of en, with Icp 35 % high for 60 ns. The
* switch's gate has its own diode, since 60 fF more on ntail raised the gain error.
xrd1  vdd    d1     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd2  d1     d2     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd3  d2     d3     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd4  d3     d4     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd5  d4     d5     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd6  d5     d6     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd7  d6     vref   vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd8  vref   d8     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrd9  d8     rds    vss  sky130_fd_pr__res_high_po_0p69  l=80
xnrs  rds    rsg    vss    vss  sky130_fd_pr__nfet_01v8      w=40.0 l=0.15 as=11.6 ad=11.6 ps=80.6 pd=80.6  $ wide, so vref moves by 0.12 %
xprg  rsg    ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ about 2 uA
xnrg  rsg    rsg    vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcrf  vref   vss    sky130_fd_pr__cap_mim_m3_1  w=10 l=10  $ filters supply noise on the reference

* ------------------------------------------------------------------ V/R reference
* Four segments of the loop filter resistor, so Icp = vref/(4 R) and Icp R = vref/4.
xrr1  vs     r1     vss  sky130_fd_pr__res_high_po_1p41  l=18.33
xrr2  r1     r2     vss  sky130_fd_pr__res_high_po_1p41  l=18.33
xrr3  r2     r3     vss  sky130_fd_pr__res_high_po_1p41  l=18.33
xrr4  r3     vss    vss  sky130_fd_pr__res_high_po_1p41  l=18.33

* reference amplifier, PMOS input because vref is low
xpot  ot     ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 10 uA tail
xpo1  om     vref   ot     vdd  sky130_fd_pr__pfet_01v8      w=4.00 l=1.00 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpo2  og     vs     ot     vdd  sky130_fd_pr__pfet_01v8      w=4.00 l=1.00 as=1.16 ad=1.16 ps=8.58 pd=8.58
xno1  om     om     vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58
xno2  og     om     vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcog  og     vss    sky130_fd_pr__cap_mim_m3_1  w=10 l=10  $ dominant pole of the reference loop
xnrf  pd     og     vs     vss  sky130_fd_pr__nfet_01v8_lvt  w=4.00 l=0.50 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ------------------------------------------------------------------ PMOS master
xpms  pm0    vss    vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.15 as=2.90 ad=2.90 ps=20.6 pd=20.6  $ copy of the enable switch
xpm   pm1    pd     pm0    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=1.00 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2
xpmc  pd     vbpc   pm1    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2

* PMOS cascode bias
xpcb  vbpc   vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ small W/L gives twice the overdrive
xncb  vbpc   ntail  vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------ NMOS master
xpn0  pn0    vss    vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.15 as=2.90 ad=2.90 ps=20.6 pd=20.6
xpn   pn1    pd     pn0    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=1.00 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2
xpnc  vbn    vbpc   pn1    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2
xnmc  vbn    vbnc   nm1    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=0.50 as=1.45 ad=1.45 ps=10.6 pd=10.6
xnm   nm1    vbn    nm0    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=1.00 as=1.45 ad=1.45 ps=10.6 pd=10.6
xnms  nm0    vdd    vss    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=0.15 as=1.45 ad=1.45 ps=10.6 pd=10.6  $ copy of the enable switch

* NMOS cascode bias
xpnb  vbnc   ib_cp  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnb  vbnc   vbnc   vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=2.00 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ small W/L gives twice the overdrive

* ------------------------------------------------------------------ source and sink
xpse  ps0    en_b   vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.15 as=2.90 ad=2.90 ps=20.6 pd=20.6
xps   ps1    pd     ps0    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=1.00 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2
xpsc  pc     vbpc   ps1    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=2
xnkc  nc     vbnc   nk1    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=0.50 as=1.45 ad=1.45 ps=10.6 pd=10.6
xnk   nk1    vbn    nk0    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=1.00 as=1.45 ad=1.45 ps=10.6 pd=10.6
xnke  nk0    en     vss    vss  sky130_fd_pr__nfet_01v8      w=5.00 l=0.15 as=1.45 ad=1.45 ps=10.6 pd=10.6

* ------------------------------------------------------------------ steering switches
* Small switches keep the gate load on the detector's outputs low. The charge
* at small phase errors grows with that load once the wiring is added.
xpsw  vctrl  up_b   pc     vdd  sky130_fd_pr__pfet_01v8      w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpsd  dummy  up     pc     vdd  sky130_fd_pr__pfet_01v8      w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsw  vctrl  dn     nc     vss  sky130_fd_pr__nfet_01v8      w=0.50 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xnsd  dummy  dn_b   nc     vss  sky130_fd_pr__nfet_01v8      w=0.50 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* ------------------------------------------------------------------ dummy-node buffer
xnbt  bt     ntail  vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 10 uA tail
xnb1  bm     vctrl  bt     vss  sky130_fd_pr__nfet_01v8_lvt  w=16.0 l=0.50 as=4.64 ad=4.64 ps=32.6 pd=32.6  $ wide for low gate-source voltage at the bottom of the window
xnb2  dummy  dummy  bt     vss  sky130_fd_pr__nfet_01v8_lvt  w=16.0 l=0.50 as=4.64 ad=4.64 ps=32.6 pd=32.6
xpb1  bm     bm     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.00 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ low threshold lets the follower reach the top of the window
xpb2  dummy  bm     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4.00 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcdm  dummy  vss    sky130_fd_pr__cap_mim_m3_1  w=22 l=22  $ 1 pF absorbs the pulse current the buffer cannot follow

* ------------------------------------------------------------------ hold reference
* Eight equal segments give 5/8 vdd at vhr while hold is high.
xrh1  vdd    h1     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh2  h1     h2     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh3  h2     vhr    vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh4  vhr    h4     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh5  h4     h5     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh6  h5     h6     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh7  h6     h7     vss  sky130_fd_pr__res_high_po_0p69  l=80
xrh8  h7     hrs    vss  sky130_fd_pr__res_high_po_0p69  l=80
xnhr  hrs    hold   vss    vss  sky130_fd_pr__nfet_01v8      w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------ load replica
* The buffer holds the source of an lvt PMOS at vhr with its gate on the hold bus,
* so the bus sits one threshold-tracking Vgs below 5/8 vdd. Its own well and a low
* current density keep that Vgs close to the ring load's threshold.
xphf  vss    hbus   hfb    hfb  sky130_fd_pr__pfet_01v8_lvt  w=4.00 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xphs  hfb    ib_cp  hfs    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ about 3 uA
xphe  hfs    hold_b vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------ hold buffer
* Symmetric amplifier with 10x output mirrors, on only while hold is high, so it can
* slew 700 pF within the hold time. The tail is gated at its gate to save headroom at ss.
xnhg  htg    hold   ntail  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhz  htg    hold_b vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnht  ht     htg    vss    vss  sky130_fd_pr__nfet_01v8      w=1.00 l=1.00 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=20  $ 200 uA
xnh1  hp     vhr    ht     vss  sky130_fd_pr__nfet_01v8_lvt  w=16.0 l=0.50 as=4.64 ad=4.64 ps=32.6 pd=32.6  m=2  $ low Vgs leaves the tail in saturation
xnh2  hm     hfb    ht     vss  sky130_fd_pr__nfet_01v8_lvt  w=16.0 l=0.50 as=4.64 ad=4.64 ps=32.6 pd=32.6  m=2
xph1  hp     hp     vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=4   $ wide, so the pair's drains stay near 0.65 V at 100 uA
xph2  hm     hm     vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=4
xpho  hbus   hp     vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=40  $ 1 mA
xph3  hn     hm     vdd    vdd  sky130_fd_pr__pfet_01v8      w=10.0 l=0.50 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=4
xnh3  hn     hn     vss    vss  sky130_fd_pr__nfet_01v8      w=3.00 l=0.50 as=0.87 ad=0.87 ps=6.58 pd=6.58  m=2
xnho  hbus   hn     vss    vss  sky130_fd_pr__nfet_01v8      w=3.00 l=0.50 as=0.87 ad=0.87 ps=6.58 pd=6.58  m=20
xphk  hp     hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ parks the output devices off
xphl  hm     hold   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnhk  hn     hold_b vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ hold switches
xnsc  vctrl  hold   hbus   vss  sky130_fd_pr__nfet_01v8      w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xns1  vc1    hold   hbus   vss  sky130_fd_pr__nfet_01v8      w=10.0 l=0.15 as=2.90 ad=2.90 ps=20.6 pd=20.6  m=8  $ under 40 ohm against 700 pF
.ends cp
