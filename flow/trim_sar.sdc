# trim_sar: constraints for the stock OpenROAD flow and flow/report.tcl (ns, pF)
current_design trim_sar

# 100 MHz, twice the 50 MHz in use.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every port is driven like a kit buffer (drive 4; Liberty's fanout limit is 8) and each output
# loads a kit buffer's input in the analog macro plus its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# 5 % on cell and net delays, early and late, before the ports' reference is measured.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the registers' mean clock arrival once the tree is built ('-clock clk'
# before it; ::clock_tree_built is set after CTS by the flow's hook and by flow/report.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set async_inputs [get_ports {cmp trim_en}]
set static_inputs [get_ports {fuse[*]}]

# cmp (the comparator) and trim_en (from the tester) are asynchronous to clk: cmp enters a
# two-flop synchroniser and trim_en resets asynchronously, its release passing a two-flop reset
# synchroniser. Neither has a clock edge to meet, so each keeps only a bound on its wire to the
# first flop: a zero input delay to start the path, a 2 ns maximum regardless of clock latency,
# and no hold check.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
# trim_en low also forces the outputs (code = fuse, the rest 0) through gates, not flops: that
# path gets the outputs' own bound, settled within a period less the 2 ns outside.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports trim_en] -to [all_outputs]

# fuse is static in mission mode (it reaches code only through the output multiplexer, while
# TRIM_EN is low). It is timed as an ordinary input, 2 ns outside, so that the fuse-to-code
# path keeps a bound within the period; no exception.
set_input_delay {*}$outside -max 2.0 $static_inputs
set_input_delay {*}$outside -min 0.0 $static_inputs

# code, det_en, done and fail go to the analog side (stage-2 switches, detectors, the tester),
# which samples nothing on clk: the controller waits S cycles after each code change. A 2 ns
# budget outside keeps every output settled within 8 ns of its edge; no hold requirement
# beyond a zero minimum.
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
