* kq_buffer output buffer
.subckt kq_buffer in out ibias vdd_buf vss

* bias diode
xmd ibias ibias vss vss sg13_lv_nmos w=1.9u l=0.13u ng=2 as=0.646p ad=0.361p ps=5.16u pd=2.66u $ 51 uA/um at typical from 98 uA; twice the width and current halve the shared gate line's resistance

* bias line filter
* The front stages take their bias through a low-pass, so the large gate swings of stages 4
* and 5 cannot close a loop through the shared diode (it oscillated at 0.5 GHz after start-up).
xcb ibias vss cap_cmim w=26u l=26u $ 1.0 pF, about 2 ns with the diode at slow_cold
xrf ibias ibf vss rppd w=0.5u l=7.3u $ 3.7 kOhm, 3.8 ns with xcf: attenuates the loop 12x at 0.5 GHz
xcf ibf vss cap_cmim w=26u l=26u $ 1.0 pF

* stage 1, split gate
xcn1 in gn1 cap_cmim w=6.9u l=6.9u $ 73 fF, 6.0 times the gate with its Miller part at fast_cold behind three stages; not rerun at fanout 1
xcp1 in gp1 cap_cmim w=7.9u l=7.9u $ 95 fF, 6.9 times the gate at fast_cold
xrn1 ibf gn1 vss rppd w=0.5u l=5.9u $ 3 kOhm, R*(Cc+Cg) = 0.25 ns: passes less of link B's start-up DC ring
xrp1 s1 gp1 vss rppd w=0.5u l=11.5u $ 6 kOhm, 0.65 ns before the loop gain; shorter costs swing
xn1 s1 gn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 205 uA at typical; narrower loses the swing at slow_hot 5.9 GHz
xp1 s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ p/n 2; a wider pmos loads the link node more than it adds gain

* stage 2, split gate
xcna s1 gna cap_cmim w=6.9u l=6.9u $ 73 fF, as stage 1: the same gate
xcpa s1 gpa cap_cmim w=7.9u l=7.9u $ 95 fF, as stage 1
xrna ibf gna vss rppd w=0.5u l=23.5u $ 12 kOhm, 1.0 ns
xrpa sa gpa vss rppd w=0.5u l=23u $ 12 kOhm, 1.3 ns before the loop gain
xna sa gna vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 205 uA; fanout 1 gives stage 1 its gain at a 0.2 Vpp node
xpa sa gpa vdd_buf vdd_buf sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ p/n 2

* stage 3, split gate
xcnb sa gnb cap_cmim w=8.45u l=8.45u $ 110 fF, the mean of its neighbours' ratio
xcpb sa gpb cap_cmim w=9.7u l=9.7u $ 143 fF
xrnb ibf gnb vss rppd w=0.5u l=15.5u $ 8 kOhm, 1.0 ns
xrpb sb gpb vss rppd w=0.5u l=15u $ 8 kOhm, 1.3 ns before the loop gain
xnb sb gnb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ 310 uA; fanout 1.5
xpb sb gpb vdd_buf vdd_buf sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ p/n 2

* stage 4, split gate
xcn2 sb gn2 cap_cmim w=9.9u l=9.9u $ 149 fF, 7.7 times the gate at fast_cold
xcp2 sb gp2 cap_cmim w=11.2u l=11.2u $ 190 fF, 6.9 times the gate at fast_cold
xrn2 ibias gn2 vss rppd w=0.5u l=11.5u $ 6 kOhm, 1.0 ns
xrp2 s2 gp2 vss rppd w=0.5u l=12u $ 6 kOhm, 1.3 ns before the loop gain
xn2 s2 gn2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 410 uA; fanout 1.3 from stage 3
xp2 s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ p/n 2

* output stage, split gate
xcn3 s2 gn3 cap_cmim w=11u l=11u $ 183 fF, 8.5 times the gate at fast_cold
xcp3 s2 gp3 cap_cmim w=13.1u l=13.1u $ 259 fF, 7.8 times the gate at fast_cold
xrn3 ibias gn3 vss rppd w=0.5u l=9.5u $ 4.8 kOhm, 1.0 ns
xrp3 out gp3 vss rppd w=0.5u l=8.5u $ 4.3 kOhm, 1.3 ns before the loop gain
xn3 out gn3 vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u $ 510 uA; fanout 2 into the switch gate and wire
xp3 out gp3 vdd_buf vdd_buf sg13_lv_pmos w=22u l=0.13u ng=8 as=5.005p ad=4.18p ps=31.14u pd=25.04u $ p/n 2.2; a wider pmos loads stage 4 more than it speeds the rise

.ends kq_buffer
