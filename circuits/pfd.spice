* ==============================================================================
* pfd.spice   Precharged phase-frequency detector with phase buffers
* ==============================================================================

* ------------------------------------------------------------------ precharged stage
* One channel up to the active-low node n1, which feeds the phase buffer.
.subckt pfd_stage vdd vss clk rst q_b n1
xpa   a      clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xna   a      rst    vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ must overpower the keeper
xpk   a      q_b    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.50 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ weak keeper holds node A

xpb   q_b    a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnb1  q_b    clk    nb     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnb2  nb     a      vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* modified inverter and voltage divider
xpm1  m      q_b    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpm2  x      q_b    m      vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnm   x      q_b    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnd   x      vdd    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=2.00 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ weak enough that the one-shot still crosses the buffer threshold

xp1   n1     x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1   n1     x      vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends pfd_stage

.subckt pfd vdd vss ref fb up up_b dn dn_b

* ------------------------------------------------------------------ channels
xup   vdd vss ref rst up_q_b up_n1  pfd_stage
xdn   vdd vss fb  rst dn_q_b dn_n1  pfd_stage

* ------------------------------------------------------------------ reset
xpr1  r1     up_q_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpr2  rst_0  dn_q_b r1     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnr1  rst_0  up_q_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnr2  rst_0  dn_q_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Long first inverter delays the reset, so the one-shot reaches full height before it ends.
xpd1  rst_1  rst_0  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnd1  rst_1  rst_0  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd2  rst    rst_1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnd2  rst    rst_1  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ up phase buffer
* The pass gate leads the inverter slightly. Here the complement (up_b) leads, and in the
* dn buffer the true output leads, so both pump switch pairs lose the same time.
xpu2  up     up_n1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4.00 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnu2  up     up_n1  vss    vss  sky130_fd_pr__nfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xput  up_b   vss    up_n1  vdd  sky130_fd_pr__pfet_01v8  w=2.40 l=0.15 as=0.70 ad=0.70 ps=5.38 pd=5.38  $ width trims the static error
xnut  up_b   vdd    up_n1  vss  sky130_fd_pr__nfet_01v8  w=1.20 l=0.15 as=0.35 ad=0.35 ps=2.98 pd=2.98

* ------------------------------------------------------------------ dn phase buffer
xpd3  dn_p   dn_n1  vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnd3  dn_p   dn_n1  vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd4  dn_b   dn_p   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4.00 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnd4  dn_b   dn_p   vss    vss  sky130_fd_pr__nfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpdt  dn     vss    dn_p   vdd  sky130_fd_pr__pfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xndt  dn     vdd    dn_p   vss  sky130_fd_pr__nfet_01v8  w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------ wire loads
cw_rst   rst   vss  2f   $ 20 um of met1
cw_up    up    vss  5f   $ 50 um of met1 to the pump
cw_upb   up_b  vss  5f
cw_dn    dn    vss  5f
cw_dnb   dn_b  vss  5f
.ends pfd
