current_design trim_ctrl

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# shifter outputs in, shifter inputs and wiring out
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en and bias_ok only clear the synchroniser, whose release is retimed
set_false_path -from [get_ports {en bias_ok}]

# dec settles 200 ns after the strobe, which rises on the falling edge, and 50 ns are left for
# the level shifters; it holds until the strobe falls after the next rising edge
set_input_delay -clock clk -max 750 [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# a fifth of the period is kept for the shifters into the VIN domain
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
