current_design selftest

# Clock
set period 4.0
create_clock -name clk -period $period [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The fanout limit gives rst_n a buffer tree. Driven by one buffer, its slew at
# the slow corner raised the flops' removal time to 0.8 ns.
set_max_fanout 10 [current_design]
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [get_ports {bit[*]}]
set_load 0.01 [get_ports {rcode[*] errors[*] done}]

# dout comes from the comparator's output latch. clk_cmp rises 1 ns ahead of
# the capture edge, so dout never moves before 3.0 ns and has settled by 3.5 ns
# at the slow corner.
set_input_delay -max 3.5 -clock clk [get_ports dout]
set_input_delay -min 3.0 -clock clk [get_ports dout]

# Tester inputs
set_input_delay -max 2.0 -clock clk [get_ports {code[*] enable rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {code[*] enable rst_n}]

# bit must reach the injector within half a period, which leaves the TIA the
# rest of the cycle. The other outputs go to the tester.
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
