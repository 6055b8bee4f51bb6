* ==============================================================================
* counters.spice   Pulse-swallow program and swallow counters
* ==============================================================================

* ------------------------------------------------------------------ TSPC flip-flop
* q takes the complement of dn on the rising edge and is a dynamic node, so
* only the static qb leaves the cell. q also floats while clk is low, and
* then clear holds it low through xnc (xn5 is on, n2 being precharged) and
* set_b holds it high through xps1 and xps2. Neither path conducts while clk
* is high, so neither fights the third stage.
.subckt counters_dff vdd vss clk dn clear set_b q qb
xp1  s1  dn   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp2  n1  clk  s1   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn1  n1  dn   vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp3  n2  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn2  n2  n1   s2   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn3  s2  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp4  q   n2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn4  q   clk  s3   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn5  s3  n2   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp5  qb  q    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn6  qb  q    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ reset ties
xnc  q   clear s3   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ leakage only, so minimum width
xps1 ts  clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xps2 q   set_b ts   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends counters_dff

* ------------------------------------------------------------------ static gates
.subckt counters_inv vdd vss a y
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends counters_inv

.subckt counters_nand2 vdd vss a b y
xpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna  y   a  sa   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnb  sa  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends counters_nand2

.subckt counters_nand3 vdd vss a b c y
xpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpc  y   c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna  y   a  sa   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb  sa  b  sb   vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnc  sb  c  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends counters_nand3

.subckt counters_nor2 vdd vss a b y
xpa  sa  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpb  y   b  sa   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends counters_nor2

.subckt counters_nor3 vdd vss a b c y
xpa  sa  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb  sb  b  sa   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpc  y   c  sb   vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnc  y   c  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends counters_nor3

* y = not(a b + c d), used as a load multiplexer with a = tc and c = tcb
.subckt counters_aoi22 vdd vss a b c d y
xpa  sp  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpb  sp  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpc  y   c  sp   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xpd  y   d  sp   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58
xna  y   a  sa   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnb  sa  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnc  y   c  sc   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnd  sc  d  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends counters_aoi22

* ------------------------------------------------------------------ counters
.subckt counters vdd vss clk p2 p1 p0 s2 s1 s0 rst mc fb

* ------------------------------------------------------------------ reset retiming
* rst is retimed on clk before it reaches the counters. Released directly, it
* can fall just before an edge and leave some bits loaded and others counted.
* rst also ties every flip-flop while clk is low, which sets rsync at once, so
* the counters still load on the first edge after a reset with clk stopped.
xrstb  vdd vss rst rstb                counters_inv
xff_r  vdd vss clk rstb vss rstb rsync rsyncb    counters_dff
xrs    vdd vss rsyncb rs               counters_inv

* ------------------------------------------------------------------ terminal count
* a counts down from P to 1 and b from S to 0, and both reload when a = 1.
* Reset forces the reload on every edge and holds fb low.
xone   vdd vss a2 a1 a0b one           counters_nor3
xptb1  stb   rs   vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.0  l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ seven multiplexers and tc
xptb2  tcb   one  stb  vdd  sky130_fd_pr__pfet_01v8  w=3.0  l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xntb1  tcb   rs   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xntb2  tcb   one  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xptc   tc    tcb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ seven multiplexers and one nand
xntc   tc    tcb  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------ program counter
xmxa0  vdd vss tc p0 tcb a0b da0       counters_aoi22
xff_a0 vdd vss clk da0 rst vdd a0 a0b            counters_dff

xxa1   vdd vss a1 a0 a1b a0b xa1       counters_aoi22
xna1   vdd vss xa1 na1                 counters_inv
xmxa1  vdd vss tc p1 tcb na1 da1       counters_aoi22
xff_a1 vdd vss clk da1 rst vdd a1 a1b            counters_dff

xoa2   vdd vss a1 a0 oa2               counters_nor2
xna2   vdd vss a2b oa2 na2             counters_nor2
xmxa2  vdd vss tc p2 tcb na2 da2       counters_aoi22
xff_a2 vdd vss clk da2 rst vdd a2 a2b            counters_dff

* ------------------------------------------------------------------ swallow counter
* Codes 5 to 7 never follow a load, so the decrement logic treats them as
* don't-care.
xob0   vdd vss b1 b2 ob0               counters_nor2
xnb0   vdd vss b0 ob0 nb0              counters_nor2
xmxb0  vdd vss tc s0 tcb nb0 db0       counters_aoi22
xff_b0 vdd vss clk db0 rst vdd b0 b0b            counters_dff

xob1   vdd vss b1 b0 ob1               counters_nand2
xnb1   vdd vss b2b ob1 nb1             counters_nand2
xmxb1  vdd vss tc s1 tcb nb1 db1       counters_aoi22
xff_b1 vdd vss clk db1 rst vdd b1 b1b            counters_dff

xmxb2  vdd vss tc s2 db2               counters_nand2
xff_b2 vdd vss clk db2 rst vdd b2 b2b            counters_dff

* ------------------------------------------------------------------ modulus control
xsz    vdd vss s2 s1 s0 sz             counters_nor3
xsnz   vdd vss sz snz                  counters_inv
xnm    vdd vss b2b b1b nm              counters_nand2
xmxm   vdd vss tc snz tcb nm dm        counters_aoi22

* In reset m is tied to the loaded value, snz, so that mc and the prescaler's
* modulus stay as loaded while the ring runs with rst high.
xmclr  vdd vss rstb snz m_clear        counters_nor2
xmset  vdd vss rst snz m_set_b         counters_nand2
xff_m  vdd vss clk dm m_clear m_set_b m mb       counters_dff
xpmc   mc  mb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnmc   mc  mb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58

* ------------------------------------------------------------------ feedback clock
* fb is high while a is 2 and 1, two prescaler periods.
xdf    vdd vss rsyncb a2b a1 df        counters_nand3
xff_f  vdd vss clk df rst vdd f fbb              counters_dff

* ------------------------------------------------------------------ fb driver
* Three stages, so fb keeps the sense of a single inverter on fbb. The rising
* edge is sized to match the reference's 60 ps (20 to 80 %) at tt, into the
* detector's input buffer, one fb_clk flip-flop pin and 20 fF of route.
xpf1   fb1  fbb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnf1   fb1  fbb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpf2   fb2  fb1  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf2   fb2  fb1  vss  vss  sky130_fd_pr__nfet_01v8  w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpfb   fb   fb2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4.4  l=0.15 as=1.28 ad=1.28 ps=9.38 pd=9.38  $ centres the rise on 60 ps over corners
xnfb   fb   fb2  vss  vss  sky130_fd_pr__nfet_01v8  w=2.2  l=0.15 as=0.64 ad=0.64 ps=4.98 pd=4.98

* ------------------------------------------------------------------ wire loads
cw_clk  clk  vss  9f   $ 90 um of met1 to nine flip-flops
cw_tc   tc   vss  3f   $ 30 um of met1 to seven multiplexers
cw_tcb  tcb  vss  3f
cw_mc   mc   vss  3f   $ 30 um of met1 to the prescaler
.ends counters
