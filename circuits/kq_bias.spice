* kq_bias: reference current and its mirrors
.subckt kq_bias bin bna fba pba bnb fbb pbb bnd bpd ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdd vss

* delta-VGS reference
xr1 vdd d1 vss rppd w=0.5u l=200u $ 104 kOhm, 5 uA at typical; no zero-current state, so no start-up device
xd1 d1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow diode, high density
xm3 pg d1 s3 vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 32x the diode's width, 40 uA at typical
xr s3 vss vss rppd w=1u l=12u $ 3.1 kOhm takes the VGS difference
xp2 pg pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ reference pmos diode

* sink line
xp1 n1 pg vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 1:1 mirror
xm1 n1 n1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ nmos diode for the sinks

* input stage nmos gate line
xpin bin pg vdd vdd sg13_lv_pmos w=3.3u l=0.13u ng=2 as=1.122p ad=0.627p ps=7.96u pd=4.06u $ 30 uA
xdin bin bin vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrored 10:1 into each input nmos
xcin bin vss cap_cmim w=10u l=10u $ 150 fF, 1 ns with the diode

* link A lines
xpna bna pg vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 10 uA
xdna bna bna vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 33 uA/um, the link nmos density
xcna bna vss cap_cmim w=10u l=10u $ 150 fF
xpfa fba pg vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ 24 uA
xdfa fba fba vss vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u $ 126 uA/um: footers at about 11x the rest current; tighter ones starve slow_cold
xcfa fba vss cap_cmim w=10u l=10u $ 150 fF against footer kick-back
xnpa pba n1 vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 24 uA
xdpa pba pba vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 48 uA/um: headers at 1.2x the footers
xcpa pba vdd cap_cmim w=10u l=10u $ 150 fF against header kick-back

* link B lines
xpnb bnb pg vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 10 uA
xdnb bnb bnb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 33 uA/um
xcnb bnb vss cap_cmim w=10u l=10u $ 150 fF
xpfb fbb pg vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ 24 uA
xdfb fbb fbb vss vss sg13_lv_nmos w=0.19u l=0.13u as=0.0646p ad=0.0646p ps=1.06u pd=1.06u $ 126 uA/um, as link A
xcfb fbb vss cap_cmim w=10u l=10u $ 150 fF
xnpb pbb n1 vss vss sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 24 uA
xdpb pbb pbb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 48 uA/um: headers at 1.2x the footers
xcpb pbb vdd cap_cmim w=10u l=10u $ 150 fF

* damping lines
xpnd bnd pg vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u $ 10 uA: damping at 0.13 to 0.16 of the link's gm at rest
xdnd bnd bnd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 33 uA/um
xcnd bnd vss cap_cmim w=10u l=10u $ 150 fF
xnpd bpd n1 vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u $ 10 uA, damping pmos line
xdpd bpd bpd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 17 uA/um
xcpd bpd vdd cap_cmim w=10u l=10u $ 150 fF

* buffer currents, one per buffer, sunk by the buffers' diodes; kq_top joins the four outputs and
* the four buffers on one bias line, so their draws move the four paths alike
xpb0 ib_buf0 pg vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ 98 uA at typical, 56 at slow_cold, 72 at slow_hot, 127 at fast_cold; twice the former 5.5 um, for a low-ohmic buffer bias node
xpb1 ib_buf1 pg vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ 98 uA
xpb2 ib_buf2 pg vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ 98 uA
xpb3 ib_buf3 pg vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u $ 98 uA
.ends kq_bias
