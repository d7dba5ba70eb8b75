# Constraints of the PLL control logic
current_design pll_logic

# The 100 MHz reference clocks the whole logic but the feedback counter
set reference_period 10.0
create_clock -name reference -period $reference_period [get_ports reference]

# fb is the ring divided by N; its fastest is the divider's 5.2 GHz limit over N = 24 (217 MHz), so 4 ns covers it
set fb_period 4.0
create_clock -name fb -period $fb_period [get_ports fb]

# Clock jitter and the tree's residual skew: 0.2 ns for setup, 0.05 ns for hold
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The kit's strongest common buffer drives every input, a 10 fF pin load hangs on every output
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Bus inputs and static code outputs are synchronous to the reference: 20% of the period outside
set sync_inputs [get_ports {address[*] write_data[*] write_enable}]
set_input_delay -clock reference -max [expr 0.2 * $reference_period] $sync_inputs
set_input_delay -clock reference -min 0.0 $sync_inputs
set codes [all_outputs]
set_output_delay -clock reference -max [expr 0.2 * $reference_period] $codes
set_output_delay -clock reference -min 0.0 $codes

# reset and dec are asynchronous: reset passes through a reset synchroniser in each domain, dec through two flops
set async_inputs [get_ports {reset dec}]
set_input_delay -clock reference 0.0 $async_inputs
# Bound each asynchronous input to one fb period, whatever the tree's latency, and give it no hold check
set_max_delay $fb_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The Gray count crosses from fb to the reference: its bits must land within one fb period of each other,
# so bound the crossing to that period, without the trees' latencies, and give it no hold check
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks reference]
set_false_path -hold -from [get_clocks fb] -to [get_clocks reference]
