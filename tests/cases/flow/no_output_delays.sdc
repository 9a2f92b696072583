# Flow test case: input delays only, so the paths to the outputs have no required time
current_design kq_band_decoder
create_clock -name band_clock -period 5.0
set_input_delay 1.5 -clock band_clock [get_ports {band[*]}]
set_load 0.02 [get_ports {en[*] en_b[*]}]
