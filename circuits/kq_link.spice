* kq_link: one InC link of the polyphase filter
* Output k takes the link capacitor from input k and the inverter from input k+1,
* which lags input k by 90 degrees, as in the gm-C link of the reference paper.
.subckt kq_link in0 in1 in2 in3 out0 out1 out2 out3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss params: cw=4u
* link capacitors, gm,eff/(w C) centred on the geometric mean of the slow and fast corners
xc0 in0 out0 cap_cmim w={cw} l={cw}
xc1 in1 out1 cap_cmim w={cw} l={cw}
xc2 in2 out2 cap_cmim w={cw} l={cw}
xc3 in3 out3 cap_cmim w={cw} l={cw}

* link inverters
xi0 in1 out0 bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_inverter
xi1 in2 out1 bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_inverter
xi2 in3 out2 bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_inverter
xi3 in0 out3 bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_inverter

* common-mode damping of the two opposite-phase pairs
xd02 out0 out2 vdd vss kq_damping
xd13 out1 out3 vdd vss kq_damping

* limit current and band lines
xbias bn fb f1 f2 f3 f4 f5 f6 f7 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link_bias
.ends kq_link
