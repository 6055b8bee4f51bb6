* ==============================================================================
* pfd.spice   Precharged phase-frequency detector with phase buffers
* ==============================================================================

* A device drawn as several fingers is written with its finger width and m, because the
* kit's models are binned by finger width.

* ------------------------------------------------------------------ input buffer
* Both inputs pass through the same pair, so the precharged stages see the same edge
* whatever the slews of ref and fb. The first gate is a NOR with en_b, so the stage's clock
* is held high while en is low. The rising edge of a passes one NMOS, and only the falling
* edge, which precharges node A, passes the two series PMOS.
.subckt pfd_input vdd vss a en_b y
xpe   pm     en_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.10 l=0.15 as=0.61 ad=0.61 ps=4.78 pd=4.78  m=2
xp1   ab     a      pm     vdd  sky130_fd_pr__pfet_01v8  w=2.10 l=0.15 as=0.61 ad=0.61 ps=4.78 pd=4.78  m=2  $ not doubled for the series pair: more drain on ab makes the rising edge follow the slew
xn1   ab     a      vss    vss  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 as=0.22 ad=0.22 ps=2.08 pd=2.08  m=2
xne   ab     en_b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp2   y      ab     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ light load on the first gate
xn2   y      ab     vss    vss  sky130_fd_pr__nfet_01v8  w=0.50 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
.ends pfd_input

* ------------------------------------------------------------------ one-shot buffer
.subckt pfd_inv vdd vss a y
xp    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn    y      a      vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends pfd_inv

* ------------------------------------------------------------------ precharged stage
* One channel up to the active-low node n1, which feeds the phase buffer. In power-down
* clk is high and xne holds node A low, so q_b is high and x low with no path conducting.
.subckt pfd_stage vdd vss clk rst en_b q_b n1
xpa   a      clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10       $ precharges node A within 1 ns of the later edge
xna   a      rst    vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2  $ must overpower the keeper and the precharge device
xpk   a      q_b    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.50 as=0.12 ad=0.12 ps=1.42 pd=1.42       $ weak keeper holds node A
xne   a      en_b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42       $ small, to keep node A light

xpb   q_b    a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10  m=2  $ q_b carries 11 to 12 fF of drawn wiring
xnb1  q_b    clk    nb     vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2  $ a fast fall of q_b lets x reach full height before the reset
xnb2  nb     a      vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2

* modified inverter and voltage divider
xpm1  m      q_b    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpm2  x      q_b    m      vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnm   x      q_b    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnd   x      vdd    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2.00 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ weak, so x reaches full height before the reset at ff (extracted pump)

xbuf  vdd    vss    x      n1   pfd_inv
.ends pfd_stage

.subckt pfd vdd vss ref fb en up up_b dn dn_b

* ------------------------------------------------------------------ enable
xpen  en_b   en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnen  en_b   en     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ channels
xinr  vdd vss ref en_b ref_in  pfd_input
xinf  vdd vss fb  en_b fb_in   pfd_input
xup   vdd vss ref_in rst en_b up_q_b up_n1  pfd_stage
xdn   vdd vss fb_in  rst en_b dn_q_b dn_n1  pfd_stage

* ------------------------------------------------------------------ reset
* Every node of the drawn reset loop carries 2 to 10 fF of wiring (rst about 10 fF), so the
* delay inverter has short channels and the loop's drivers are wide. The wiring alone holds
* the reset until the one-shot is at full height, and node A must precharge again within
* 1 ns of the later edge.
xpr1  r1     up_q_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpr2  rst_0  dn_q_b r1     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xnr1  rst_0  up_q_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnr2  rst_0  dn_q_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

xpd1  rst_1  rst_0  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xnd1  rst_1  rst_0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd2  rst    rst_1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94  m=2
xnd2  rst    rst_1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26  m=2

* ------------------------------------------------------------------ up phase buffer
* In each pair the pass gate leads the inverter slightly, and it drives the pump's main
* switch, so the switch turns on before its dummy turns off. Here the true output (up,
* to the NMOS sink switch) leads, and in the dn buffer the complement (dn_b, to the PMOS
* source switch) leads.
xpui  up_p   up_n1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnui  up_p   up_n1  vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpuo  up_b   up_p   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  m=2
xnuo  up_b   up_p   vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2
xput  up     vss    up_p   vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2
xnut  up     vdd    up_p   vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2

* ------------------------------------------------------------------ dn phase buffer
xpdi  dn     dn_n1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  m=2
xndi  dn     dn_n1  vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  m=2
xpdt  dn_b   vss    dn_n1  vdd  sky130_fd_pr__pfet_01v8  w=1.20 l=0.15 as=0.35 ad=0.35 ps=2.98 pd=2.98  $ width trims the static error
xndt  dn_b   vdd    dn_n1  vss  sky130_fd_pr__nfet_01v8  w=0.60 l=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78
.ends pfd
