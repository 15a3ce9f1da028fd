current_design goda_logic

set period 4.0
create_clock -name rclk -period $period [get_ports RCLK]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# B moves at the earliest B_MIN after RCLK rises (converter at ff, -40 C, 1.32 V, 3.6 V) and settles at the
# latest B_MAX after it (converter_fast at ss, the period less its setup margin)
set_input_delay -clock rclk -min 0.74 [get_ports {B[*]}]
set_input_delay -clock rclk -max [expr {$period - 0.396}] [get_ports {B[*]}]

# RST_N is released with no relation to RCLK; a release next to an edge can only delay VALID by one capture
set_false_path -from [get_ports RST_N]

# the receiver takes D and VALID on the next DCLK rise
set_output_delay -clock rclk 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
