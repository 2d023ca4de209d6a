current_design navbuf_lvl_dec

# virtual clock, since the decoder has no clock port
set clk_period 4.0
create_clock -name vclk -period $clk_period

set_input_delay -clock vclk -max 1.0 [all_inputs]
set_input_delay -clock vclk -min 0.0 [all_inputs]
set_output_delay -clock vclk -max 1.0 [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# gates of the switches in spice/navbuf_lvl.sp, with some wire. foot drives the foot
# switch and tap 0, but tap 0's gate sits behind 10 kohm, whose 1.3 ns time constant
# is far longer than the edge, so the cell sees the foot switch, the resistor and the wire
set_load 0.12 [get_ports foot]
set_load 0.01 [get_ports {sel_n[1] sel_n[2] sel_n[3] sel_n[4] sel_n[5] sel_n[6] sel_n[7] park}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
