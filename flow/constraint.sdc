current_design kholdo_test_register

# CLOCKS
create_clock -name sclk -period 100 -waveform {0 50} [get_ports sclk]

# sle is the load strobe, modelled as a clock of the same period that rises half a period after
# sclk. The tester raises it at least 50 ns after the last rising edge of sclk and shifts again no
# sooner than 50 ns after it, so the frame-to-code crossing is timed with that much setup and hold.
create_clock -name sle -period 100 -waveform {50 75} [get_ports sle]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Tester drives sdi and rst_n 30 ns after the rising edge of sclk at most, holds them 5 ns
set_input_delay -clock sclk -max 30 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -min 5 [get_ports {sdi rst_n}]

# Tester samples sdo at the next rising edge with 30 ns of setup and 0 ns of hold
set_output_delay -clock sclk -max 30 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# Mode outputs go to the level shifters, settled within 30 ns of the strobe
set_output_delay -clock sle -max 30 [get_ports {pass_on atest_on power_down}]
set_output_delay -clock sle -min 0 [get_ports {pass_on atest_on power_down}]

# DERATE
# OpenSTA refuses -early and -late in one command
set_timing_derate -early 0.95
set_timing_derate -late 1.05
