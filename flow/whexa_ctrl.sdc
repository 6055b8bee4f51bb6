# ==============================================================================
# whexa_ctrl.sdc   Clocks, port budgets and crossings of whexa_ctrl
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set ref_period 20.0

# fb_clk is constrained 3 % faster than the fastest that the band search can
# meet. That is band 0 at the hold voltage (0.848 V) at ff, 2827.8 MHz in the
# bands bench of the sign-off run at commit 31e5adc (extracted pump, schematic
# oscillator), divided by 16 to 176.7 MHz or 5.66 ns.
set fb_period 5.5

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers, loads and limits
# ------------------------------------------------------------------------------
set asynchronous [get_ports {rst_n phase_wide}]
set register_in  [get_ports {wr_en addr[*] wdata[*]}]
set register_out [get_ports {rdata[*]}]
set analog_out   [get_ports {bias_en en pump_en hold div_rst bypass band[*] p[*] s[*] locked}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.0 [current_design]
set_max_fanout 16 [current_design]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built, because the blocks beside the logic take ref_clk from the same pin.
set outside [at_mean_arrival ref_clk]
set budget  [expr {0.3 * $ref_period}]

set_input_delay  {*}$outside -max $budget $register_in
set_input_delay  {*}$outside -min 0.0     $register_in
set_output_delay {*}$outside -max $budget [concat $register_out $analog_out]
set_output_delay {*}$outside -min 0.0     [concat $register_out $analog_out]

# ------------------------------------------------------------------------------
# Crossings and asynchronous inputs
# ------------------------------------------------------------------------------
# Everything that fb_clk launches into ref_clk lands on the first Gray stage.
# Each bit's delay is bounded to one fb_clk period, which keeps the bus skew
# under one count, so gray_meta never takes a code two steps from the true one.
# Synthesis merges fb_gray[7] with fb_count[7], so the bound names the clock
# rather than the registers. No clock groups are set, since they would
# override this bound.
set gray_first [get_pins {gray_meta[*]*/D}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to $gray_first
set_false_path -hold -from [get_clocks fb_clk] -to $gray_first

# rst_n and phase_wide are synchronised on arrival. Their wires are bounded
# to one fb_clk period and have no hold check.
set_max_delay $fb_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
