current_design asscyc10_ctrl

set period 500.0
create_clock -name clk -period $period [get_ports clk]

# the comparators decide within 250 ns of the strobe edge, and their decisions are taken a cycle later
set decisions [get_ports {cmp[*]}]
set_input_delay -clock clk -max 300.0 $decisions
set_input_delay -clock clk -min 0.0 $decisions

set controls [get_ports {rst_n start trim[*]}]
set_input_delay -clock clk -max 100.0 $controls
set_input_delay -clock clk -min 0.0 $controls

set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
