* kq_buffer output buffer
.subckt kq_buffer in out ibias vdd_buf vss

* bias diode
xmd ibias ibias vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u $ 60 uA/um at typical, 35 uA/um at slow_cold from kq_bias; the stages mirror it by width

* stage 1, split gate
xcn1 in gn1 cap_cmim w=6.9u l=6.9u $ 73 fF, 6.0 times the gate with its Miller part at fast_cold
xcp1 in gp1 cap_cmim w=7.9u l=7.9u $ 95 fF, 6.9 times the gate at fast_cold
xrn1 ibias gn1 vss rppd w=0.5u l=23.5u $ 12 kOhm, R*(Cc+Cg) = 1.0 ns; longer slows the bias line under signal
xrp1 s1 gp1 vss rppd w=0.5u l=23u $ 12 kOhm, 1.3 ns before the loop gain; shorter shunts the gate
xn1 s1 gn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 240 uA at typical; narrower loses the swing at slow_hot 5.9 GHz
xp1 s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ p/n 2; a wider pmos loads the link node more than it adds gain

* stage 2, split gate
xcn2 s1 gn2 cap_cmim w=9.9u l=9.9u $ 149 fF, 7.7 times the gate at fast_cold
xcp2 s1 gp2 cap_cmim w=11.2u l=11.2u $ 190 fF, 6.9 times the gate at fast_cold
xrn2 ibias gn2 vss rppd w=0.5u l=11.5u $ 6 kOhm, 1.0 ns
xrp2 s2 gp2 vss rppd w=0.5u l=12u $ 6 kOhm, 1.3 ns before the loop gain
xn2 s2 gn2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 480 uA; fanout 2 from stage 1
xp2 s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ p/n 2

* output stage, split gate
* Its input is still short of a full swing at slow_cold, so it is biased like the others.
xcn3 s2 gn3 cap_cmim w=11u l=11u $ 183 fF, 8.5 times the gate at fast_cold
xcp3 s2 gp3 cap_cmim w=13.1u l=13.1u $ 259 fF, 7.8 times the gate at fast_cold
xrn3 ibias gn3 vss rppd w=0.5u l=9.5u $ 4.8 kOhm, 1.0 ns
xrp3 out gp3 vss rppd w=0.5u l=8.5u $ 4.3 kOhm, 1.3 ns before the loop gain
xn3 out gn3 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 600 uA; fanout 2 into the switch gate and wire
xp3 out gp3 vdd_buf vdd_buf sg13_lv_pmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u $ p/n 2.2; a wider pmos loads stage 2 more than it speeds the rise

.ends kq_buffer
