# trim_sar timing constraints (ns, pF)

set period 71.111

# trim clock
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

# comparator timing
# Each comparator raises rdy a few ns after its strobe, and its decision
# settles a fixed lead before that. Both come from the comparator bench
# (schematic, 2 mV overdrive) at the circuit corner that matches each Liberty
# corner, because the comparator and the cells must be timed together: rdy
# after the strobe, latest and earliest, and the lead of the decision. The
# flow itself repairs with the latest rdy and the slow corner's lead, so that
# its slow and fast sessions also fix what slow-hot needs. A smaller overdrive
# decides later and leaves the following trial slightly less settling.
set comparator {
  flow      {4.33 3.87 0.65}
  slow      {3.87 3.87 0.65}
  slow_hot  {4.33 4.33 0.81}
  fast      {2.62 2.62 0.47}
  fast_cold {1.94 1.94 0.33}
}
set corner flow
if {[info exists ::env(SAR_CORNER)]} {
  set corner $::env(SAR_CORNER)
}
lassign [dict get $comparator $corner] rdy_max_ns rdy_min_ns lead_ns

# comparator ready clocks
# The strobe follows clk by up to strobe_ns, so the rdy clocks sit at the
# latest edge, which is the worse one for hold and for the code outputs.
# Setup and recovery from clk see the earliest edge through the extra
# uncertainty. rdy falls with cmp_clk, and no register uses that edge.
set rdy_late_ns [expr {$rdy_max_ns + $strobe_ns}]
set rdy_waveform [list $rdy_late_ns [expr {$period / 2}]]
create_clock -name rdy_i -period $period -waveform $rdy_waveform [get_ports rdy_i]
create_clock -name rdy_q -period $period -waveform $rdy_waveform [get_ports rdy_q]
set rdy_clocks [get_clocks {rdy_i rdy_q}]
set_clock_uncertainty -setup 0 $rdy_clocks
set_clock_uncertainty -hold 0.05 $rdy_clocks
set_clock_uncertainty -from [get_clocks clk] -to $rdy_clocks -setup [expr {0.2 + $rdy_late_ns - $rdy_min_ns}]
set_clock_uncertainty -from [get_clocks clk] -to $rdy_clocks -hold 0.05

# comparator decisions
# A decision settles lead_ns before its own rdy rises and holds until the next
# decision a clock later, so it is captured by the rdy edge that it precedes.
# Decision and rdy come from one latch in one strobe, so the clock's jitter
# does not enter between them. The earliest a decision can change is at the
# strobe.
foreach channel {i q} {
  set_input_delay -clock rdy_$channel -max [expr {-$lead_ns}] [get_ports cmp_$channel]
  set_input_delay -clock rdy_$channel -min [expr {-$rdy_max_ns}] [get_ports cmp_$channel]
  set_multicycle_path -setup 0 -from [get_ports cmp_$channel] -to [get_clocks rdy_$channel]
}

# reset
# Reset release is asynchronous to clk and the two sync flops resolve it, so
# their recovery and removal checks give way to a bound on the reset net.
set sync_resets [get_pins {sync*/RESET_B}]
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n] -to $sync_resets
set_false_path -hold -from [get_ports rst_n] -to $sync_resets

# trim DAC codes
# Every trial settles for 65 ns before the next strobe. The strobe delay is
# the same at each edge, so the codes must be valid 71.1 - 65 ns after the
# strobe, less the clock's setup uncertainty, which moves the next strobe.
# They may change right after rdy, because the comparator has latched by then.
set code_valid_ns [expr {$period - 65 - $rdy_max_ns - 0.2}]
foreach channel {i q} {
  set codes [get_ports "code_${channel}\[*\] code_${channel}_b\[*\]"]
  set_output_delay -clock rdy_$channel -max [expr {$period - $code_valid_ns}] $codes
  set_output_delay -clock rdy_$channel -min 0 $codes
}

# search and done
# Both move at the falling edge after the last decision. search keeps the
# trial budget of 6.1 ns after its edge, and done is read on a later clk edge,
# so 5 ns leaves room.
set_output_delay -clock clk -clock_fall -max 65 [get_ports {search search_b}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {search search_b}]
set_output_delay -clock clk -clock_fall -max [expr {$period - 5}] [get_ports done]
set_output_delay -clock clk -clock_fall -min 0 [get_ports done]
