* ==============================================================================
* prescaler.spice   TSPC dual-modulus 4/5 prescaler
* ==============================================================================
.subckt prescaler vdd vss clk mc en out

* Each flip-flop registers the inverting gate of its first stage. mc is sampled
* on the clock edge on which q2 falls, which is also the edge that raises out,
* so a new mc takes effect one out period after the edge that set it.

* ------------------------------------------------------------------ clock buffer
* The flip-flops are clocked from this buffer, not from clk directly. Their
* twelve clocked gates held clk_div's swing to 1.6 V above 5 GHz at ff, and
* the prescaler then added a cycle.
xpc1  clk_b    clk    vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0  l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ skewed for a longer low phase on clk_buf
xnc1  clk_b    clk    vss  vss  sky130_fd_pr__nfet_01v8  w=0.7  l=0.15 as=0.20 ad=0.20 ps=1.98 pd=1.98  $ 0.5 um left too short a high phase at ff, 105 C
xpc2  clk_buf  clk_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.0  l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ twelve clocked gates and 40 um of met1
xnc2  clk_buf  clk_b  vss  vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 as=0.73 ad=0.73 ps=5.58 pd=5.58

* ------------------------------------------------------------------ modulus input
xpm   mcb  mc   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnm   mcb  mc   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ power-down
* clk_div is held low while en is low, so y1 to y3 would float. Each is then
* pulled low through a device beside its clocked NMOS, which conducts only
* while clk_buf is low and the precharged node above is high, so it never
* fights the stage. q2 is then high and out low.
xpe   en_b en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xne   en_b en   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ flip-flop 1, y1 = nor(q2, y3)
xp11a s11a q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ three in series
xp11b s11b y3   s11a vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp11c n11  clk_buf  s11b vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn11a n11  q2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xn11b n11  y3   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xp12  n12  clk_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn12a n12  n11  s12  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58  $ fast discharge limits the output glitch
xn12b s12  clk_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xp13  y1   n12  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn13a y1   clk_buf  s13  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn13t y1   en_b s13  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ leakage only, so minimum width
xn13b s13  n12  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------ flip-flop 2, y2 = not(y1)
xp21a s21a y1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xp21b n21  clk_buf  s21a vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn21  n21  y1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xp22  n22  clk_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn22a n22  n21  s22  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn22b s22  clk_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xp23  y2   n22  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ drives flip-flop 3 and the q2 inverter
xn23a y2   clk_buf  s23  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn23t y2   en_b s23  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn23b s23  n22  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58

* ------------------------------------------------------------------ flip-flop 3, y3 = nor(y2, mcb)
xp31a s31a mcb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ three in series
xp31b s31b y2   s31a vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp31c n31  clk_buf  s31b vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn31a n31  y2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xn31b n31  mcb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58
xp32  n32  clk_buf  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn32a n32  n31  s32  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn32b s32  clk_buf  vss  vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xp33  y3   n32  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xn33a y3   clk_buf  s33  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn33t y3   en_b s33  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn33b s33  n32  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------ feedback and output
xpq   q2   y2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ in the flip-flop 2 to 1 loop
xnq   q2   y2   vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpo   out  q2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.0  l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ eight counter flip-flops and wire
xno   out  q2   vss  vss  sky130_fd_pr__nfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------ wire loads
cw_clk  clk_buf  vss  4f   $ 40 um of met1 across three flip-flops
cw_q2   q2       vss  2f   $ 20 um of met1
cw_out  out      vss  3f   $ 30 um of met1 to the block edge
.ends prescaler
