# ------------------------------------------------------------------------------
# ctl_top.sdc         Clocks, port budgets and crossings of the controller top
# ------------------------------------------------------------------------------
# Times in ps, loads in fF.

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The clocks are unrelated, yet no clock groups are declared: OpenSTA keeps
# a maximum delay between two clocks only within one group. The crossings
# are bounded below instead.
set period800 1250
set period1g6 625

create_clock -name ctl_clk800 -period $period800 [get_ports ctl_clk800]
create_clock -name rx_clk1g6  -period $period1g6 [get_ports rx_clk1g6]
set_clock_uncertainty 10 [all_clocks]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# ------------------------------------------------------------------------------
# Deserialiser
# ------------------------------------------------------------------------------
# Port budgets count from the clock's mean arrival at the registers once the
# tree is built, and from the ideal clock before it.
source /opt/signoff/sdc.tcl
set outside800 [at_mean_arrival ctl_clk800]
set outside1g6 [at_mean_arrival rx_clk1g6]

# rx_q changes 9 to 17 ps after rx_clk1g6 falls and is taken on its rise.
set rx_q [get_ports {rx_q[*]}]
set_input_delay {*}$outside1g6 -clock_fall -max 17 $rx_q
set_input_delay {*}$outside1g6 -clock_fall -min 9  $rx_q

# ------------------------------------------------------------------------------
# Synchronous ports
# ------------------------------------------------------------------------------
# Each synchronous port has 40% of its clock's period outside; inputs hold
# 10% of it.
set outputs1g6 [get_ports {rx_word[*] rx_valid}]
set inputs800  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set outputs800 [get_ports {prdata[*] pready pslverr dly_code[*] dly_ld vref_code[*]}]

set_output_delay {*}$outside1g6 -max [expr 0.4 * $period1g6] $outputs1g6
set_output_delay {*}$outside1g6 -min 0 $outputs1g6
set_input_delay  {*}$outside800 -max [expr 0.4 * $period800] $inputs800
set_input_delay  {*}$outside800 -min [expr 0.1 * $period800] $inputs800
set_output_delay {*}$outside800 -max [expr 0.4 * $period800] $outputs800
set_output_delay {*}$outside800 -min 0 $outputs800

# prdata and pslverr follow paddr and psel through the read mux. The bus
# presents paddr and psel a cycle before penable and takes prdata at the
# end of that second cycle (pready is always high), so the path from the
# pins through the mux has two cycles.
set read_from [get_ports {psel paddr[*]}]
set read_to   [get_ports {prdata[*] pslverr}]
set_multicycle_path 2 -setup -from $read_from -to $read_to
set_multicycle_path 1 -hold  -from $read_from -to $read_to

# ------------------------------------------------------------------------------
# Crossings between ctl_clk800 and rx_clk1g6
# ------------------------------------------------------------------------------
# The measurement settings, switch index and slip go to rx_clk1g6 and the
# error counts, window words and alignment flags come back by a
# freeze-and-read handshake: the request or busy flag passes a two-stage
# synchroniser, so a bus held stable has at least one rx_clk1g6 period to
# arrive. Every path between the clocks is bounded by that period, the
# synchronisers' first stages too, since a false path would leave them
# unconstrained.
set_max_delay $period1g6 -ignore_clock_latency -from [get_clocks ctl_clk800] -to [get_clocks rx_clk1g6]
set_max_delay $period1g6 -ignore_clock_latency -from [get_clocks rx_clk1g6]  -to [get_clocks ctl_clk800]
set_min_delay 0          -ignore_clock_latency -from [get_clocks ctl_clk800] -to [get_clocks rx_clk1g6]
set_min_delay 0          -ignore_clock_latency -from [get_clocks rx_clk1g6]  -to [get_clocks ctl_clk800]

# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------
# sb_req is a toggle that the device synchronises, with sb_addr and
# sb_wdata bundled; sb_ack comes back asynchronously into a synchroniser
# with sb_rdata bundled. Each side of a bundle gets half a device clock
# period (tx_clk800, equal to ctl_clk800's).
set bundle [expr 0.5 * $period800]
set sideband_out [get_ports {sb_req sb_addr[*] sb_wdata[*]}]
set sideband_in  [get_ports {sb_ack sb_rdata[*]}]

set_max_delay $bundle -ignore_clock_latency -to   $sideband_out
set_min_delay 0       -ignore_clock_latency -to   $sideband_out
# The timer counts an endpoint reached only from unclocked inputs as
# unconstrained, so the asynchronous inputs carry a zero delay on the clock
# that takes them; the bounds below replace the checks on that clock.
set_input_delay 0 -clock ctl_clk800 [get_ports {sb_ack sb_rdata[*] rst_n}]

set_max_delay $bundle -ignore_clock_latency -from $sideband_in
set_min_delay 0       -ignore_clock_latency -from $sideband_in

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n asserts at any time and is released through one rst_sync a clock.
# Its wire to both synchronisers is held within one rx_clk1g6 period, so that
# both domains leave reset within a cycle of each other. Its release has no
# removal check: the synchronisers' second stages take care of it.
set_max_delay $period1g6 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
