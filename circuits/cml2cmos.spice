* ==============================================================================
* cml2cmos.spice   Ring-to-CMOS converter with bypass selector
* ==============================================================================
.subckt cml2cmos vdd vss in_p in_n ib_buf en bypass ref clk_div clk_out

* ------------------------------------------------------------------ control
xenp  en_b   en      vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xenn  en_b   en      vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xbyp  byp_b  bypass  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xbyn  byp_b  bypass  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* ------------------------------------------------------------------ bias
xib    ib_buf  ib_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=1     as=0.58  ad=0.58  ps=4.58  pd=4.58
xbm    bsw     ib_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=1     as=0.58  ad=0.58  ps=4.58  pd=4.58
xbsw   nb      en_b    bsw  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xbd    nb      nb      vss  vss  sky130_fd_pr__nfet_01v8  w=1     l=1     as=0.29  ad=0.29  ps=2.58  pd=2.58
xboff  nb      en_b    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* ------------------------------------------------------------------ input amplifiers
* Two mirror-loaded pairs with their inputs swapped give complementary
* outputs. Both are parked high, since a pull-down would fight the mirror
* through the input pair while the parked ring holds both inputs at vdd.
xtla  csa   nb    vss  vss  sky130_fd_pr__nfet_01v8  w=6     l=1     as=1.74  ad=1.74  ps=12.58  pd=12.58
xina  ampa  in_p  csa  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xinb  mira  in_n  csa  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xmra  mira  mira  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xmoa  ampa  mira  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xpka  ampa  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42

xtlb  csb   nb    vss  vss  sky130_fd_pr__nfet_01v8  w=6     l=1     as=1.74  ad=1.74  ps=12.58  pd=12.58
xinc  ampb  in_n  csb  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xind  mirb  in_p  csb  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xmrb  mirb  mirb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xmob  ampb  mirb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  as=0.87  ad=0.87  ps=6.58   pd=6.58
xpkb  ampb  en    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42   pd=1.42

* ------------------------------------------------------------------ squaring inverters
* The high threshold (2.5/0.75) centres the switching point on the
* amplifiers' outputs, whose falling edges lag while the mirrors turn off.
xsap  sqa  ampa  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  as=0.73  ad=0.73  ps=5.58  pd=5.58
xsan  sqa  ampa  vss  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  as=0.22  ad=0.22  ps=2.08  pd=2.08
xsbp  sqb  ampb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  as=0.73  ad=0.73  ps=5.58  pd=5.58
xsbn  sqb  ampb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  as=0.22  ad=0.22  ps=2.08  pd=2.08

* ------------------------------------------------------------------ cross-coupled pair
* The header opens with en low, because both squaring outputs are then low.
xlh   lh   en_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xlap  sqb  sqa   lh   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xlan  sqb  sqa   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42
xlbp  sqa  sqb   lh   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  as=0.24  ad=0.24  ps=2.26  pd=2.26
xlbn  sqa  sqb   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  as=0.12  ad=0.12  ps=1.42  pd=1.42

* ------------------------------------------------------------------ divider clock
xd1p  dv       sqa  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xd1n  dv       sqa  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xd2p  clk_div  dv   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  as=1.16  ad=1.16  ps=8.58  pd=8.58
xd2n  clk_div  dv   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58

* ------------------------------------------------------------------ ring clock to the selector
xrcp  rc  sqb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  as=0.58  ad=0.58  ps=4.58  pd=4.58
xrcn  rc  sqb  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58

* ------------------------------------------------------------------ output selector
xsa1  sela  rc      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsa2  sela  en      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsa3  sela  byp_b   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsa4  sela  rc      sa5  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsa5  sa5   en      sa6  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsa6  sa6   byp_b   vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsb1  selb  ref     vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsb2  selb  en      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsb3  selb  bypass  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xsb4  selb  ref     sb5  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsb5  sb5   en      sb6  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsb6  sb6   bypass  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsc1  sel   sela    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsc2  sel   selb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsc3  sel   sela    sc4  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58
xsc4  sc4   selb    vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  as=0.44  ad=0.44  ps=3.58  pd=3.58

* ------------------------------------------------------------------ output driver
xo1p  o1       sel  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15  as=0.73  ad=0.73  ps=5.58   pd=5.58
xo1n  o1       sel  vss  vss  sky130_fd_pr__nfet_01v8  w=1.2  l=0.15  as=0.35  ad=0.35  ps=2.98   pd=2.98
xo2p  clk_out  o1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=10   l=0.15  as=2.9   ad=2.9   ps=20.58  pd=20.58
xo2n  clk_out  o1   vss  vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15  as=1.45  ad=1.45  ps=10.58  pd=10.58

* ------------------------------------------------------------------ wire loads
cw_ampa  ampa  vss  1f
cw_ampb  ampb  vss  1f
cw_sqa   sqa   vss  1f
cw_sqb   sqb   vss  1f
cw_dv    dv    vss  1f
cw_rc    rc    vss  2f
.ends cml2cmos
