* vco_caps: a made-up extracted vco for tests/test_node_caps.py
.subckt vco vdd vss vctrl band3 band2 band1 band0 en ib_vco out_p out_n n1p n1n n2p n2n
X0 n1p out_p xs1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 n1n out_n xs1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X2 n2p n1n xs2_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X3 n2n n1p xs2_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 out_p n2n xs3_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X5 out_n n2p xs3_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X6 vss vbn xs1_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 vdd vdd n1p vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
C0 n1p vss 10f
C1 n1p n1n 2e-15
C2 n1n vss 9.5f
C3 n2p vss 12f
C4 n2n vss 12fF
C5 out_p vss 0.012p
C6 out_n vss 12e-15
C7 vbn vss 30f
.ends
