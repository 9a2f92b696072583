* kq_core: links A and B, the drawn core
* Link A takes the differential pair on inputs 0 and 1 (p) and 2 and 3 (n) and makes a
* coarse quadrature; link B takes link A's four phases in lagging order and cuts the
* remaining error. b0 to b3 are I+, Q+, I-, Q-. Link B's capacitors are 1.44x link A's:
* of the staggers tried, this one gave the smallest worst phase error over slow_cold at
* 4.9 GHz and fast_cold at 5.9 GHz.
.include kq_link.spice
.include kq_core_wires.spice
.subckt kq_core p n b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss
xa p p n n a0 a1 a2 a3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link cw=4u
xb a0 a1 a2 a3 b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss kq_link cw=4.8u
xw p n a0 a1 a2 a3 b0 b1 b2 b3 vss kq_core_wires
.ends kq_core
