# ==============================================================================
# nw_seq.sdc: bench clock, port delays and derates
# ==============================================================================

# ------------------------------------------------------------------ clock

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------ derates

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------ drivers and loads

# Each output drives one level shifter, whose input inverter and latch
# pull-down present about 4 um^2 of thick-oxide gate (20 fF), plus its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# ------------------------------------------------------------------ port delays

# Port delays count from the mean clock arrival at the registers once the tree
# is built, so that a host on the same tree sees the same edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The write port and the reset release come from a host register on the rising
# edge. Half a period is left to the host, and the minimum of zero gives the
# host's own clock-to-output as the hold margin. Recovery and removal are timed
# as if the release were synchronous, which the chip around the IP must ensure.
set host_inputs [get_ports {rst_n wr_en wr_addr[*] wr_data[*]}]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.0                          $host_inputs

# The code and the strobes feed level shifters, not registers. They must settle
# within 1 us of the edge, so that with the shifter's own 1 us every code bit
# reaches the ladder long before its sample switch closes three clocks later.
set shifter_outputs [get_ports {code[*] smp_a smp_b}]
set_output_delay {*}$outside -max [expr {$clk_period - 1000.0}] $shifter_outputs
set_output_delay {*}$outside -min 0.0                            $shifter_outputs
