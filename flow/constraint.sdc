# Times in ps, loads in fF (asap7 Liberty units)
current_design gismon_logic

set ref_period 4000
set fb_period 2000

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# fb is high for one prescaler cycle, as short as three input periods at 10 GHz, so its fall
# is placed 300 ps after the rise for the paths into the falling-edge launch flops.
create_clock -name fb_clk -period $fb_period -waveform {0 300} [get_ports fb_clk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [concat $bus_inputs [get_ports rst_n]]
set_input_delay -clock ref_clk -max 1600 $bus_inputs
set_input_delay -clock ref_clk -min 100 $bus_inputs
set output_max 1600
set_output_delay -clock ref_clk -max $output_max [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
set_load 2.0 [all_outputs]
# frac, the modulating flag, leaves a ref_clk flop for the detector's stretch, the sampler and
# the pump table. The output delay above applies to it too, so it settles within 1.6 ns of
# ref's rise, before ref falls and the sampler's switch closes.

# Clock domain crossings. We bound each crossing path into a synchroniser's first stage
# instead of declaring the clocks asynchronous, because a clock group would leave the skew
# between the bits of a Gray count unbounded. Half the fb period keeps every bit of a sample
# within one count. The clocks have no fixed phase, so hold is not checked on these paths.
set crossing_bound [expr {$fb_period / 2}]

# fb count into the ref domain
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb_clk] \
    -to [get_pins {fb_sync.stage*/D}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_pins {fb_sync.stage*/D}]

# ref count and acknowledge into the fb domain
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] \
    -to [get_pins {feedback.ref_sync.stage*/D feedback.ack_sync.stage*/D}]
set_false_path -hold -from [get_clocks ref_clk] \
    -to [get_pins {feedback.ref_sync.stage*/D feedback.ack_sync.stage*/D}]

# The fb domain's lost flag resets lost_reset at once and leaves it on two ref edges,
# and it also reaches hold, clear, lock and lor without a ref_clk register.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb_clk] \
    -to [get_pins {lost_reset.*/RESETN}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_pins {lost_reset.*/RESETN}]
# OpenSTA takes the output delay off a max_delay bound to a port, so it is added back here.
set_max_delay [expr {$crossing_bound + $output_max}] -ignore_clock_latency \
    -from [get_clocks fb_clk] -to [get_ports {hold clear lock lor}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_ports {hold clear lock lor}]

# rst_n is asserted without a clock and released through ref_reset and fb_reset
set_max_delay $crossing_bound -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The fractional mode's bundle (word, step, mode and renew bits) is held still from the
# request's toggle until the acknowledge returns, and the fb domain takes it at least two fb
# cycles after the request reaches its synchroniser. We bound it as a crossing all the same.
set bundle_pins [get_pins {modulation.word_set*/D modulation.step*/D modulation.spread_on*/D \
    modulation.dither*/D modulation.running*/D modulation.renew*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] -to $bundle_pins
set_false_path -hold -from [get_clocks ref_clk] -to $bundle_pins

# word request and the search level into the fb domain, and the acknowledge back
set fractional_sync [get_pins {modulation.request_sync.stage*/D modulation.search_sync.stage*/D}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] -to $fractional_sync
set_false_path -hold -from [get_clocks ref_clk] -to $fractional_sync
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb_clk] \
    -to [get_pins {sender.acknowledge_sync.stage*/D}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_pins {sender.acknowledge_sync.stage*/D}]

# P and S leave on fb's falling edge for the counters, which take them at the next reload, at
# least 13 input periods (1.3 ns at 10 GHz) later. The launch is bounded at 500 ps from the fall
# at the fb_clk pin, with the output delay added back as above. The counters are in the fb
# domain, so the output delay's hold against ref_clk does not apply.
set launch_bound 500
set_max_delay [expr {$launch_bound + $output_max}] -fall_from [get_clocks fb_clk] \
    -to [get_ports {p[*] s[*]}]
set_false_path -hold -from [get_clocks fb_clk] -to [get_ports {p[*] s[*]}]
