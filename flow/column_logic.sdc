# Column logic constraints

# Clock
set clock_period 10.0
create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.1 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

# Derate every cell and net delay by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set compare_ports [get_ports {compare[*]}]
set control_inputs [list [get_ports reset_n] [get_ports enable] [get_ports {trim_select[*]}] [get_ports {knee[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $compare_ports
set_load 0.02 [all_outputs]

# Budget the control inputs and outputs a fifth of the period
set_input_delay -clock clock -max 2.0 $control_inputs
set_input_delay -clock clock -min 0.1 $control_inputs
set_output_delay -clock clock -max 2.0 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]

# Bound the asynchronous comparator outputs into their synchronisers: they
# change at any time, so they keep a setup bound of half a period and no hold.
set_max_delay 5.0 -ignore_clock_latency -from $compare_ports
set_false_path -hold -from $compare_ports
