* ==============================================================================
* bias.spice   Beta-multiplier bias cell with start-up and enable
* ==============================================================================
* Widths are whole-device totals. The kit's mult= changes only the mismatch
* figures in ngspice, never the current, so it is not used here.
.subckt bias vdd vss en ib_cp ib_vco ib_buf

* ------------------------------------------------------------------ enable inverter
xpen  enb    en   vdd  vdd  sky130_fd_pr__pfet_01v8    w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xnen  enb    en   vss  vss  sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  as=0.145 ad=0.145 ps=1.58  pd=1.58

* ------------------------------------------------------------------ core, 10 uA a branch
xmp1  pg     pg   vdd  vdd  sky130_fd_pr__pfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58  $ 0.2 V overdrive, long for low output conductance
xmp2  ng     pg   vdd  vdd  sky130_fd_pr__pfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58
xmn1  ng     ng   vss  vss  sky130_fd_pr__nfet_01v8    w=4    l=2     as=1.16  ad=1.16  ps=8.58  pd=8.58   $ unit device
xmn2  pg     ng   ns   vss  sky130_fd_pr__nfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58  $ K = 4
xr1   ns     vss  vss       sky130_fd_pr__res_high_po  w=1.41 l=38.8                                       $ 9.2 kOhm, sets 10 uA at tt

* ------------------------------------------------------------------ start-up
* The sense device is half of xmn1, so it overcomes the pull-up only above about
* 1 uA of core current, where the loop regenerates quickly. xnsu pulls pg to vss.
* Joining pg to ng instead held a 0.4 uA state at ss and -40 C, where the two
* threshold voltages add up to more than the supply.
xpsu  su     enb  vdd  vdd  sky130_fd_pr__pfet_01v8    w=0.5  l=20    as=0.145 ad=0.145 ps=1.58  pd=1.58   $ 0.5 to 0.9 uA, W=0.42 fails the ss model at 105 C
xnss  su     ng   vss  vss  sky130_fd_pr__nfet_01v8    w=2    l=2     as=0.58  ad=0.58  ps=4.58  pd=4.58   $ half of xmn1
xnsu  pg     su   vss  vss  sky130_fd_pr__nfet_01v8    w=0.42 l=4     as=0.122 ad=0.122 ps=1.42  pd=1.42   $ weak, limits the start-up overshoot
xnsd  su     enb  vss  vss  sky130_fd_pr__nfet_01v8    w=0.42 l=0.15  as=0.122 ad=0.122 ps=1.42  pd=1.42

* ------------------------------------------------------------------ power-down
xpof  pg     en   vdd  vdd  sky130_fd_pr__pfet_01v8    w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xnf1  ng     enb  vss  vss  sky130_fd_pr__nfet_01v8    w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xnf2  nr     enb  vss  vss  sky130_fd_pr__nfet_01v8    w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58
xnf3  vc     enb  vss  vss  sky130_fd_pr__nfet_01v8    w=1    l=0.15  as=0.29  ad=0.29  ps=2.58  pd=2.58

* ------------------------------------------------------------------ cascode bias, 5 uA
xmpb  vc     pg   vdd  vdd  sky130_fd_pr__pfet_01v8    w=8    l=2     as=2.32  ad=2.32  ps=16.58 pd=16.58
xmnb  vc     vc   vss  vss  sky130_fd_pr__nfet_01v8    w=1    l=4     as=0.29  ad=0.29  ps=2.58  pd=2.58   $ holds mirror drains near 0.26 V

* ------------------------------------------------------------------ reference branch, 10 uA
xmpr  nr     pg   vdd  vdd  sky130_fd_pr__pfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58
xmrc  nr     vc   nx   vss  sky130_fd_pr__nfet_01v8    w=8    l=1     as=2.32  ad=2.32  ps=16.58 pd=16.58  $ same drain voltage as the outputs
xmr   nx     nr   vss  vss  sky130_fd_pr__nfet_01v8    w=8    l=2     as=2.32  ad=2.32  ps=16.58 pd=16.58  $ 0.14 V overdrive for 0.5 V compliance

* ------------------------------------------------------------------ outputs
xmo1  x1     nr   vss  vss  sky130_fd_pr__nfet_01v8    w=8    l=2     as=2.32  ad=2.32  ps=16.58 pd=16.58  $ 10 uA
xmc1  ib_cp  vc   x1   vss  sky130_fd_pr__nfet_01v8    w=8    l=1     as=2.32  ad=2.32  ps=16.58 pd=16.58
xmo2  x2     nr   vss  vss  sky130_fd_pr__nfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58  $ 20 uA
xmc2  ib_vco vc   x2   vss  sky130_fd_pr__nfet_01v8    w=16   l=1     as=4.64  ad=4.64  ps=32.58 pd=32.58
xmo3  x3     nr   vss  vss  sky130_fd_pr__nfet_01v8    w=16   l=2     as=4.64  ad=4.64  ps=32.58 pd=32.58  $ 20 uA
xmc3  ib_buf vc   x3   vss  sky130_fd_pr__nfet_01v8    w=16   l=1     as=4.64  ad=4.64  ps=32.58 pd=32.58

* ------------------------------------------------------------------ wire loads
cw_pg  pg  vdd  4f   $ 40 um of met1 to five PMOS gates
cw_nr  nr  vss  6f   $ 60 um of met1 to four mirror gates
cw_vc  vc  vss  6f   $ 60 um of met1 to four cascode gates
.ends bias
