* ==============================================================================
* phasewin.spice   Phase window, flags detector pulses past 3 ns
* ==============================================================================

* ------------------------------------------------------------------ inverter
.subckt phasewin_inv vdd vss a y
xp    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn    y      a      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends phasewin_inv

* ------------------------------------------------------------------ slow inverter
.subckt phasewin_slow vdd vss a y
xp    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn    y      a      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1.00 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends phasewin_slow

* ------------------------------------------------------------------ two-input nand
.subckt phasewin_nand vdd vss a b y
xpa   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xpb   y      b      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xna   y      a      nab    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnb   nab    b      vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends phasewin_nand

.subckt phasewin vdd vss up dn ref en phase_wide

* ------------------------------------------------------------------ detector inputs
* Exactly one minimum inverter on each output, because the detector's static
* error is trimmed against this load.
xpu   up_b   up     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnu   up_b   up     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpd   dn_b   dn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnd   dn_b   dn     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ pulse timer
* Either pulse charges the ramp through the resistor, and the end of both pulses
* empties it. The threshold is about R C ln 2, so it follows the passives over corners.
xpru  charge up_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ on-resistance a tenth of R
xprd  charge dn_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrt   charge ramp   vss    sky130_fd_pr__res_high_po  w=0.69 l=60                                         $ sets the threshold with xct
xct   ramp   vss    sky130_fd_pr__cap_mim_m3_1      w=7 l=7
xnru  ramp   up_b   nr     vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ wide, so the ramp is empty well before the next pulse
xnrd  nr     dn_b   vss    vss  sky130_fd_pr__nfet_01v8  w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xtrip vdd vss ramp   wide_b  phasewin_inv
xwide vdd vss wide_b wide    phasewin_inv

* ------------------------------------------------------------------ reference timing
* ref keeps running in power-down, so en gates it at the first gate and the
* chain below stays still.
xrf1  vdd vss ref    en      ref_b   phasewin_nand
xrf2  vdd vss ref_b  ref_d   phasewin_slow
xrf3  vdd vss ref_d  ref_db  phasewin_inv
xrf4  vdd vss ref_db fall_a  phasewin_slow
xrf5  vdd vss fall_a fall_b  phasewin_slow
xrf6  vdd vss fall_b fall_c  phasewin_slow
xclr  vdd vss fall_b fall_c clear_b  phasewin_nand

* ------------------------------------------------------------------ set latch
* Set by wide, cleared by the pulse after each falling ref edge only while wide is low.
xpl1  qa     wide   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpl2  q_b    q      qa     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xpl3  q_b    clear_b qa    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
xnl1  q_b    wide   vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26  $ set wins over clear
xnl2  q_b    q      nl     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnl3  nl     clear_b vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xql   vdd vss q_b    q       phasewin_inv

* ------------------------------------------------------------------ hold latch
* Transparent while ref_d is high, so it keeps the flag over the falling edge and
* the clear. It opens a slow-inverter delay after each rising ref edge, which is
* the hold margin of the logic's first flip-flop.
xph1  ha     q      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xph2  h_b    ref_db ha     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xnh2  h_b    ref_d  hn     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnh1  hn     q      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xhk   vdd vss h_b    h       phasewin_inv
xpk1  ka     h      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpk2  h_b    ref_d  ka     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnk2  h_b    ref_db kb     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnk1  kb     h      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ------------------------------------------------------------------ output
xout  vdd vss q_b h_b phase_wide  phasewin_nand

* ------------------------------------------------------------------ wire loads
cw_ramp        ramp        vss  1f
cw_phase_wide  phase_wide  vss  20f   $ 200 um of met1 to the logic
.ends phasewin
