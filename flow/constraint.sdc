current_design goda_logic

set period 4.0
create_clock -name rclk -period $period [get_ports RCLK]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# B moves 0.740 ns after RCLK at the earliest, the hold margin of
#   signoff sim benches/crossings.toml converter --corner ff_cold   (ff, -40 C, 1.32 V, 3.6 V)
# and settles 0.396 ns before the next RCLK at the latest, the setup margin of
#   signoff sim signoff/goda.toml converter_fast --corner ss        (250 MS/s)
set_input_delay -clock rclk -min 0.740 [get_ports {B[*]}]
set_input_delay -clock rclk -max [expr {$period - 0.396}] [get_ports {B[*]}]

# PDS leaves the synchroniser of clock_gen shortly after a CLK rise, which comes half a CLK period after
# the CLK fall that starts the RCLK rise. It moves at least 1.1 ns after RCLK rises, 2.0 ns less the
# 0.556 ns hold delay (model_sine parameters, ss) and 0.3 ns RCLK delay (rclk_delay row, ss). The next
# RCLK rise comes at least 2.32 ns after that CLK rise (0.324 ns hold delay at ff), and with up to 0.5 ns
# through the synchroniser PDS settles 1.8 ns before it.
set_input_delay -clock rclk -min 1.1 [get_ports PDS]
set_input_delay -clock rclk -max [expr {$period - 1.8}] [get_ports PDS]

# RST_N is released with no relation to RCLK. A release next to an edge can only delay VALID by one
# capture, because D is not yet marked valid then.
set_false_path -from [get_ports RST_N]

# the receiver takes D and VALID on the next DCLK rise
set_output_delay -clock rclk 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
