# Flow test case: the virtual clock without the pins' delays, so no path of the decoder is timed
current_design kq_band_decoder
create_clock -name band_clock -period 5.0
set_load 0.02 [get_ports {en[*] en_b[*]}]
