# pievfc_trim: timing constraints (ns, pF: the kit's Liberty units).
#
# One clock, CLK, the bench reference of 32 MHz. CODE_RD comes from the tester that drives CLK and
# reads CODE_SO and TRIM_DONE; TRIM goes to the converter's trim switches. FOUT, TRIM_START and RST_N
# are asynchronous to CLK; CODE_IN is quasi-static (fuses or an SoC register) and reaches only the
# TRIM multiplexer. Read by the flow before the clock tree, again after it (flow/post_cts.tcl, with
# ::clock_tree_built set), and by scripts/trim_flow.py on the routed block, one corner a session.

source /opt/signoff/sdc.tcl

set clk_period 31.25
create_clock -name CLK -period $clk_period [get_ports CLK]
# the bench reference's cycle jitter plus margin for the tree's on-chip variation beyond the derate
set_clock_uncertainty -setup 0.30 [get_clocks CLK]
set_clock_uncertainty -hold 0.10 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Every input driven by a 4x buffer (the tester's or the converter's output stage, inside drive 8);
# 10 fF on each output: the trim switches' gates, or the tester's receiver behind its pad buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% on-chip variation on cell and net delays, early and late, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Synchronous ports, against the mean clock arrival at the registers (the plain clock before the tree):
# 40% of the cycle outside on each side, and the tester holds its data 0 ns after its edge
set outside [at_mean_arrival CLK]
set io_max [expr {0.4 * $clk_period}]
set sync_inputs [get_ports CODE_RD]
set sync_outputs [get_ports {CODE_SO TRIM_DONE TRIM[*]}]
set_input_delay {*}$outside -max $io_max $sync_inputs
set_input_delay {*}$outside -min 0.0 $sync_inputs
set_output_delay {*}$outside -max $io_max $sync_outputs
set_output_delay {*}$outside -min 0.0 $sync_outputs

# Inputs that no edge of CLK launches, each given CLK with 0 ns only so that every path from it is
# timed; the exceptions below replace the single-cycle checks of these paths.
set unclocked_inputs [get_ports {FOUT TRIM_START RST_N CODE_IN[*]}]
set_input_delay -clock CLK 0.0 $unclocked_inputs

# FOUT and TRIM_START reach only the first flop of their two-flop synchronisers, and RST_N only the
# asynchronous resets of the reset synchroniser (its release is synchronised there). Each keeps a
# bound of 5 ns from the pin to that flop, whatever the tree's latency (a sixth of the cycle, so the
# synchroniser keeps nearly a whole cycle to resolve), and no hold or removal check.
set async_inputs [get_ports {FOUT TRIM_START RST_N}]
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CODE_IN is a static configuration: it changes only while CLK is held still (before the first
# search), and its one path goes through the TRIM multiplexer to the TRIM outputs. That path keeps a
# bound instead of a cycle: 6 ns inside the block on top of TRIM's own output budget (OpenSTA takes
# the output delay off a max_delay), and no hold check.
set_max_delay [expr {$io_max + 6.0}] -ignore_clock_latency -from [get_ports {CODE_IN[*]}] -to [get_ports {TRIM[*]}]
set_false_path -hold -from [get_ports {CODE_IN[*]}]
