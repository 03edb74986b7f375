create_clock -name clk -period 1250 [get_ports clk]

# the word port comes from tile registers on the same clock, and the idle
# word is static while clk is stopped. en is released while clk is stopped,
# so it is not timed.
set word_inputs [get_ports {nsel* k* b* m* we idle_*}]
set_input_delay 0 -clock clk $word_inputs
set_output_delay 0 -clock clk [get_ports {sel* cyc* word_error use_*}]
