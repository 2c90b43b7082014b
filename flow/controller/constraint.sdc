# Controller timing constraints
current_design controller

# clock, 2 MHz in the high range
# The low range runs the same logic at 250 kHz, so 2 MHz bounds both. The bench
# clock reaches the pin through 1 kOhm with 2 ns edges (1.6 ns from 10 to 90 %).
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_transition 1.6 [get_clocks clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# clock gates and their latches
# The four sg13g2_lgcp_1 gates are integrated latches, and OpenSTA times each
# GATE pin against its own clock pin by the Liberty's gating checks. No generated
# clock is declared, because every gated clock is the input clock passed through
# whole pulses and keeps its edges and latency. The load gate runs on the
# inverted clock, so the code register launches at the falling edge and the
# confirm flag gets half a period to reach the latch of that gate.

# asynchronous inputs
# EN, CLEAR_N, RANGE and the code word change at any time against CLK. They are
# timed from the clock edge so that no pin-to-register path, no enable into the
# first clock gate and no recovery of the clear can take a whole period. Their
# hold and removal checks are cut, because an asynchronous input has no launching
# edge: the two-stage synchroniser resolves EN, the first gate's latch passes EN
# only while CLK is low, and a code loads only after two successive samples agree.
set async_inputs [get_ports {en clear_n range_in code_in[*]}]
set_input_delay 0 -clock clk $async_inputs
set_input_transition 1.6 $async_inputs
set_false_path -hold -from $async_inputs

# outputs to the phase generator
# PREPARE and RUN leave on a rising edge and gate the phases, so they must settle
# within phase 1, before the phase generator switches at the falling edge.
set_output_delay [expr {$clk_period / 2}] -clock clk [get_ports {prepare run}]
set_load 0.01 [get_ports {prepare run}]

# outputs to the divider and the bias generator
# The code leaves on the falling edge, at the start of phase 2. The divider gets
# half of phase 2 to settle before phase 1 samples through it. HI follows EN and
# RANGE through one gate and gets the same budget from the rising edge.
set_output_delay [expr {$clk_period / 4}] -clock clk [get_ports {code[*] hi}]
set_load 0.02 [get_ports {code[*] hi}]

# derate for on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
