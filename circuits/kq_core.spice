* kq_core: links A and B, the drawn core
.include kq_link.spice

* link capacitor sides, read by the gm_eff bench too
.param kq_cw_a=6.8u $ link A, 71.5 fF: 3.2x its net's 20 fF of wiring at bcs
.param kq_cw_b=7.6u $ link B, 89 fF, 1.25x link A: centres the stagger between the corners

.subckt kq_core p n a0 a1 a2 a3 b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bna fba pba bnb fbb pbb vdd vss
* link A, inputs p p n n
xa p p n n a0 a1 a2 a3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bna fba pba vdd vss kq_link cw={kq_cw_a}

* link B, link A's four phases
xb a0 a1 a2 a3 b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 bnb fbb pbb vdd vss kq_link cw={kq_cw_b}

.ends kq_core
