* kq_top: kudu-quad quadrature LO generator
.include kq_core.spice
.subckt kq_top lo_p lo_n band0 band1 band2 out_i_p out_q_p out_i_n out_q_n vdd vdd_buf vss
* The four buffers share one bias line: kq_bias's four buffer mirror outputs and the four
* buffers' diodes are joined on ib_buf, so a draw of any of them moves all four paths alike and
* leaves the I/Q error. The gate feeds of the four paths on the line are in quadrature and
* cancel at the LO and its second harmonic.
xbias bin bna fba pba bnb fbb pbb ib_buf ib_buf ib_buf ib_buf vdd vss kq_bias
xin lo_p lo_n p n bin vdd vss kq_input
xdec band0 band1 band2 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_band_decoder
xcore p n a0 a1 a2 a3 b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bna fba pba bnb fbb pbb vdd vss kq_core
* estimated wire loads of the drawn core's budget, outside kq_core so that it matches its layout
xwires p n a0 a1 a2 a3 b0 b1 b2 b3 vss kq_wires

* each buffer has two stages and does not invert, so each output takes its own core net
xbi_p b0 out_i_p ib_buf vdd_buf vss kq_buffer
xbq_p b1 out_q_p ib_buf vdd_buf vss kq_buffer
xbi_n b2 out_i_n ib_buf vdd_buf vss kq_buffer
xbq_n b3 out_q_n ib_buf vdd_buf vss kq_buffer
.ends kq_top
