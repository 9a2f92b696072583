# kq_band_decoder constraints
# The decoder is static logic between the band pins and the segment switches. Its paths are timed
# against a virtual clock, with the pins' delays a share of its period, so that every path from
# band[2:0] to en[6:0] and en_b[6:0] has a finite setup and hold slack.
current_design kq_band_decoder

set period 5.0
set io_share 0.3

create_clock -name band_clock -period $period

set_input_delay [expr {$period * $io_share}] -clock band_clock [get_ports {band[*]}]
set_output_delay [expr {$period * $io_share}] -clock band_clock [get_ports {en[*] en_b[*]}]

# the switches' gate lines of both links, about 20 fF of gates and wire each
set_load 0.02 [get_ports {en[*] en_b[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {band[*]}]
