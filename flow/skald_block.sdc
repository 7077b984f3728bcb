# Skald block (every cell with logic): asynchronous, no real clock.
# A virtual clock only gives OpenSTA and the flow a reference for
# input/output delays, so that input-to-output paths are timed.
create_clock -name vclk -period 2.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.008 [all_outputs]
