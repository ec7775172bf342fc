current_design dec

# CLOCK
set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 2.0 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk ready dp dn osr[*]}]

# READY comes from a flop of seq on the same edge. Its SDC leaves 10% of the period to the
# receiver, and the release can come straight after the edge, which binds removal.
set_input_delay -max [expr {0.9 * $period}] -clock clk [get_ports ready]
set_input_delay -min 0 -clock clk [get_ports ready]

# DP and DN change shortly after the falling edge of CLK, once the comparators have decided.
set_input_delay -max [expr {0.1 * $period}] -clock clk -clock_fall [get_ports {dp dn}]
set_input_delay -min 0 -clock clk -clock_fall [get_ports {dp dn}]

# OSR must stay still while READY is high. It is timed as a synchronous input all the same,
# because the decimator compares it with its held copy on every edge.
set_input_delay -max [expr {0.1 * $period}] -clock clk [get_ports {osr[*]}]
set_input_delay -min 0 -clock clk [get_ports {osr[*]}]

# OUTPUTS
set_output_delay [expr {0.1 * $period}] -clock clk [get_ports {word[*] valid settled}]
set_load 0.02 [get_ports {word[*] valid settled}]
