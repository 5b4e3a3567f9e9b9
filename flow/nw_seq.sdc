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

# The write port comes from a host register on the rising edge. Half a period
# is left to the host, and the host may change an input up to 1 ns before the
# edge: a minimum of -1 ns, so that every write path holds 1 ns more than the
# register needs (design review R30). The inputs have some 15 us of setup
# slack to trade for it.
set host_inputs [get_ports {wr_en wr_addr[*] wr_data[*]}]
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min -1.0                         $host_inputs

# rst_n is asynchronous: it clears every register at once, and its release
# is taken by the sequencer's falling-edge flop, which has half a period to
# resolve (R30, R35). The release reaches the other registers only through
# that flop; rst_n's own paths to their resets can only assert them. Its
# paths are bounded by 1 us, as the outputs are, and have no hold check.
set_max_delay 1000.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The code and the strobes feed level shifters, not registers. They must settle
# within 1 us of the edge, so that with the shifter's own 1 us every code bit
# reaches the ladder long before its sample switch closes three clocks later.
set shifter_outputs [get_ports {code[*] smp_a smp_b}]
set_output_delay {*}$outside -max [expr {$clk_period - 1000.0}] $shifter_outputs
set_output_delay {*}$outside -min 0.0                            $shifter_outputs
