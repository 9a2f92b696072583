# Flow test case: one output, en_b[6], left without an output delay
current_design kq_band_decoder
create_clock -name band_clock -period 5.0
set_input_delay 1.5 -clock band_clock [get_ports {band[*]}]
set_output_delay 1.5 -clock band_clock [get_ports {en[*] en_b[0] en_b[1] en_b[2] en_b[3] en_b[4] en_b[5]}]
set_load 0.02 [get_ports {en[*] en_b[*]}]
