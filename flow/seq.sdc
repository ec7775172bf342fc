current_design seq

# CLOCK
set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 2.0 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk enable}]
set_output_delay [expr {0.1 * $period}] -clock clk [get_ports {run rst ready}]
set_load 0.02 [get_ports {run rst ready}]

# ENABLE is asynchronous to CLK and only reaches the clear and preset pins. Its release needs
# no recovery or removal bound: armed takes a constant 1 and run samples it half a period later,
# and every other register already holds its reset value at its D pin while run is low.
set_false_path -from [get_ports enable]
