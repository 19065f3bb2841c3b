# Trim controller, for the flow and for the corner timing of the routed block

create_clock -name clk -period 100 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Once the tree is built, the port budgets count from the mean clock arrival at the
# registers, which must be measured with the loads in place. Before the tree this is -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
