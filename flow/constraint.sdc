# Ilotra trim register constraints

# SoC register clock, 50 MHz on vdig
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Register bus and trim pins at 20% of the period
set_input_delay 4.0 -clock clk [get_ports {rst_n write_enable write_data[*]}]
set_output_delay 4.0 -clock clk [get_ports {trim[*]}]
set_load 0.02 [get_ports {trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n write_enable write_data[*]}]

# Derate of 5% on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05
