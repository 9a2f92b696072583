* kq_link: one InC link of the polyphase filter
.subckt kq_link in0 in1 in2 in3 out0 out1 out2 out3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bn fb pb vdd vss params: cw=4u
* link capacitors, output k from input k
* Each is four unit cells of half the side, as drawn in the common-centroid array.
xc0u0 in0 out0 cap_cmim w={cw/2} l={cw/2}
xc0u1 in0 out0 cap_cmim w={cw/2} l={cw/2}
xc0u2 in0 out0 cap_cmim w={cw/2} l={cw/2}
xc0u3 in0 out0 cap_cmim w={cw/2} l={cw/2}
xc1u0 in1 out1 cap_cmim w={cw/2} l={cw/2}
xc1u1 in1 out1 cap_cmim w={cw/2} l={cw/2}
xc1u2 in1 out1 cap_cmim w={cw/2} l={cw/2}
xc1u3 in1 out1 cap_cmim w={cw/2} l={cw/2}
xc2u0 in2 out2 cap_cmim w={cw/2} l={cw/2}
xc2u1 in2 out2 cap_cmim w={cw/2} l={cw/2}
xc2u2 in2 out2 cap_cmim w={cw/2} l={cw/2}
xc2u3 in2 out2 cap_cmim w={cw/2} l={cw/2}
xc3u0 in3 out3 cap_cmim w={cw/2} l={cw/2}
xc3u1 in3 out3 cap_cmim w={cw/2} l={cw/2}
xc3u2 in3 out3 cap_cmim w={cw/2} l={cw/2}
xc3u3 in3 out3 cap_cmim w={cw/2} l={cw/2}

* link inverters, output k from input k+1
xi0 in1 out0 bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss kq_link_inverter
xi1 in2 out1 bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss kq_link_inverter
xi2 in3 out2 bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss kq_link_inverter
xi3 in0 out3 bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss kq_link_inverter

* band switches of the limit lines
xsw1 fb pb f1 h1 en1 en_b1 vdd vss kq_band_switch
xsw2 fb pb f2 h2 en2 en_b2 vdd vss kq_band_switch
xsw3 fb pb f3 h3 en3 en_b3 vdd vss kq_band_switch
xsw4 fb pb f4 h4 en4 en_b4 vdd vss kq_band_switch
xsw5 fb pb f5 h5 en5 en_b5 vdd vss kq_band_switch
xsw6 fb pb f6 h6 en6 en_b6 vdd vss kq_band_switch
xsw7 fb pb f7 h7 en7 en_b7 vdd vss kq_band_switch
.ends kq_link
