current_design hulda_ctrl

# clock
set period [expr {1000.0 / 12.288}]
create_clock -name clk -period $period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set requests [get_ports {load c1p c1n c2p c2n rst share hold}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# one sg13g2_buf_1 input (2.4 fF at the fast end) and a short wire to it
set_load 0.005 $requests

# requests
# A request launched at the CLK falling edge must settle in the rc at its hulda_phase input, 16 kohm of
# rppd into 0.2 pF (up to 4 ns at the slow end), for five time constants before phi1 rises with the next
# CLK rising edge, so it has to leave the logic within half a period less 20 ns.
set settle 20.0
set_output_delay -max $settle -clock clk $requests
# hulda_phase holds a request past phi1 by its own rc, as its bench shows with each request launched at
# the CLK falling edge itself through one sg13g2_buf_1, so no request may change before that edge.
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $requests

# word input
# DIN is valid from the rise of LOAD, which the budget above places at most half a period less 20 ns
# after the CLK falling edge, until 0.3 ns after the CLK rising edge that captures it.
set_input_delay -max [expr {$period / 2.0 - $settle}] -clock clk -clock_fall [get_ports din*]
set_input_delay -min 0.3 -clock clk -add_delay [get_ports din*]

# asynchronous inputs
# PD and RST_N are taken by their synchronisers, so they have no hold check. Their recovery check is
# replaced by a bound of 10 ns, an eighth of the period, on their buffers and wires alone.
set_input_delay 0.0 -clock clk [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {pd rst_n}]
