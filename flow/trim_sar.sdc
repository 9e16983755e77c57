# trim_sar timing constraints (ns, pF)

set period 71.111

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# comparator strobe
# cmp_clk is timed as a data output of clk, not as a generated clock, because
# OpenROAD crashed (Genclks::copyGenClkSrcPaths) when a generated clock on
# this port was timed again after a change. Its delay from clk is bounded to
# 1 ns here and added to the comparator delay below. Against the falling edge, the same check gives the gate register,
# launched at that edge, until 1 ns past the next strobe.
set strobe_ns 1.0
set_output_delay -clock clk -clock_fall -max [expr {$period / 2 - $strobe_ns}] [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0 [get_ports cmp_clk]

# comparator decisions
# The -max figure is the comparator's delay at ss_cold with 2 mV of
# overdrive plus the strobe budget, and the -min figure is its ff_hot delay.
set_input_delay -clock clk -max [expr {3.18 + $strobe_ns}] [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -min 2.05 [get_ports {cmp_i cmp_q}]

# reset
# Reset release is asynchronous to clk and the two sync flops resolve it, so
# their recovery and removal checks give way to a bound on the reset net.
set sync_resets [get_pins {sync*/RESET_B}]
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n] -to $sync_resets
set_false_path -hold -from [get_ports rst_n] -to $sync_resets

# trim DAC codes
# Every trial settles for 65 ns before the next strobe, so the codes are
# valid 6.1 ns after clk rises. They may change right after the edge because
# the comparators have latched by then.
set_output_delay -clock clk -max 65 [get_ports {code_i[*] code_q[*] search}]
set_output_delay -clock clk -min 0 [get_ports {code_i[*] code_q[*] search}]

# The falling-edge registers restate the decision already on the codes. What
# they hold is first needed by the trial that starts at the next rising edge.
set_multicycle_path -setup 2 -fall_from [get_clocks clk] -to [get_ports {code_i[*] code_q[*]}]
set_multicycle_path -hold 1 -fall_from [get_clocks clk] -to [get_ports {code_i[*] code_q[*]}]

# done
# done is read on a later clk edge, so 5 ns after the edge leaves room.
set_output_delay -clock clk -max [expr {$period - 5}] [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]
