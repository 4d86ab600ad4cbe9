# ------------------------------------------------------------------------------
# dev_top.sdc         Clocks, port budgets and crossings of the device top
# ------------------------------------------------------------------------------
# Times in ps, loads in fF.

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# Both clocks rise together; ser16to8 moves words from one to the other on
# that common edge.
set period800 1250
set period1g6 625

create_clock -name tx_clk800 -period $period800 [get_ports tx_clk800]
create_clock -name tx_clk1g6 -period $period1g6 [get_ports tx_clk1g6]
set_clock_uncertainty 10 [all_clocks]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ------------------------------------------------------------------------------
# Synchronous ports
# ------------------------------------------------------------------------------
# Port budgets count from the clock's mean arrival at the registers once the
# tree is built, and from the ideal clock before it.
source /opt/signoff/sdc.tcl
set outside800 [at_mean_arrival tx_clk800]
set outside1g6 [at_mean_arrival tx_clk1g6]

# Ports on tx_clk800 have 40% of the period outside, and hold 10% of it.
set inputs800  [get_ports {tx_word[*] cmp_q}]
set outputs800 [get_ports {tx_ready swing_code[*] emph_en[*] rep_code[*] rep_half cmp_swap cmp_clk}]

set_input_delay  {*}$outside800 -max [expr 0.4 * $period800] $inputs800
set_input_delay  {*}$outside800 -min [expr 0.1 * $period800] $inputs800
set_output_delay {*}$outside800 -max [expr 0.4 * $period800] $outputs800
set_output_delay {*}$outside800 -min 0 $outputs800

# cmp_q is read only in swing_cal's DECIDE state, two cycles after the edge
# that raises cmp_clk, and the comparator holds it from that strobe until
# the next, which comes at least SETTLE cycles later. Its input delay counts
# from the strobe's edge, and the path has two cycles.
set_multicycle_path 2 -setup -from [get_ports cmp_q]
set_multicycle_path 1 -hold  -from [get_ports cmp_q]

# The serialiser takes d0..d7 between 311 and 316 ps after the rising
# tx_clk1g6 edge, so a byte launched on that edge must settle within 311 ps;
# it may change as early as 309 ps before the edge.
set tx_d [get_ports {tx_d[*]}]
set_output_delay {*}$outside1g6 -max [expr $period1g6 - 311] $tx_d
set_output_delay {*}$outside1g6 -min 309 $tx_d

# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------
# sb_req is asynchronous and passes request_sync; sb_addr and sb_wdata are
# bundled with it. They are taken at least one tx_clk800 period after the
# request reaches its synchroniser, so the request and its data get half of
# that period each side of the pins. sb_ack and sb_rdata leave on the same
# bound. A false path into the synchroniser would leave its first stage
# unconstrained, so the request keeps the bundle's bound instead.
set bundle [expr 0.5 * $period800]
set sideband_in  [get_ports {sb_req sb_addr[*] sb_wdata[*]}]
set sideband_out [get_ports {sb_ack sb_rdata[*]}]

# The timer counts an endpoint reached only from unclocked inputs as
# unconstrained, so the asynchronous inputs carry a zero delay on the clock
# that takes them; the bounds below replace the checks on that clock.
set_input_delay 0 -clock tx_clk800 [get_ports {sb_req sb_addr[*] sb_wdata[*] rst_n}]

set_max_delay $bundle -ignore_clock_latency -from $sideband_in
set_min_delay 0       -ignore_clock_latency -from $sideband_in
set_max_delay $bundle -ignore_clock_latency -to   $sideband_out
set_min_delay 0       -ignore_clock_latency -to   $sideband_out

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n asserts at any time and is released through one rst_sync a clock.
# Its wire to both synchronisers is held within one tx_clk1g6 period, so that
# both domains leave reset within a cycle of each other. Its release has no
# removal check: the synchronisers' second stages take care of it.
set_max_delay $period1g6 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
