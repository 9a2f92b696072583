* kq_buffer output buffer
.subckt kq_buffer in out ibias vdd_buf vss

* bias diode and line
xmd ibias ibias vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 50 uA at 62.5 uA/um; at 50 uA/um the swing at slow_hot 5.9 GHz fell by 0.03 Vpp for 0.06 mW less
xcb ibias vss cap_cmim w=18u l=18u $ 0.49 pF; four on kq_top's shared line with four diodes give about 1 ns

* stage 1, split gate
xcn1 in gn1 cap_cmim w=8.9u l=8.9u $ 120 fF, 5.2 times the gate with its Miller part at fast_cold, 6.3 or more elsewhere
xcp1 in gp1 cap_cmim w=12.2u l=12.2u $ 225 fF, 6.2 times the gates at fast_cold, 8 at typ
xrn1 ibias gn1 vss rppd w=0.5u l=16u $ 8.3 kOhm, 1 ns
xrp1 s1 gp1 vss rppd w=0.5u l=21.4u $ 11 kOhm, 2.5 ns before the loop gain
xn1 s1 gn1 vss vss sg13_lv_nmos w=6u l=0.18u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ 0.47 mA at rest (typ); 0.18 um takes its threshold part of the delay spread from 0.25 to 0.19 ps for 0.03 Vpp
xp1a s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ p/n 2.5, six instances
xp1b s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ six length draws: the pmos length part 0.10 to 0.07 ps
xp1c s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp1d s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp1e s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xp1f s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=2.5u l=0.13u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u

* output stage, split gate
* The pmos gate takes 0.55 of the output's DC level, not all of it, so the output rests 0.1 to 0.3 V
* higher than a plain self-biased gate would leave it and the weaker pull-up gets the headroom.
xcn2 s1 gn2 cap_cmim w=8.9u l=8.9u $ 120 fF, 5.7 times the gate at fast_cold, 6.9 at typ
xcp2 s1 gp2 cap_cmim w=12.65u l=12.65u $ 240 fF, 5.8 times the gates at fast_cold, 7.3 at typ
xrn2 ibias gn2 vss rppd w=0.5u l=16u $ 8.3 kOhm, 1 ns
xrp2 out gp2 vss rppd w=0.5u l=36.4u $ 18.6 kOhm over 22.7 kOhm: 0.55 of the output, 10.2 kOhm with 240 fF is 2.5 ns
xrq2 gp2 vss vss rppd w=0.5u l=44.5u $ 22.7 kOhm; 0.6 gave 0.007 Vpp less at slow_hot 5.9 GHz, 0.5 gave 0.004 Vpp more for 0.02 mW
xn2 out gn2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 0.58 mA at rest (typ); 9 um gave 0.013 Vpp more for 0.06 mW
xp2a out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u $ p/n 2, six instances
xp2b out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u $ six length draws: the pmos length part 0.18 to 0.13 ps
xp2c out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u
xp2d out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u
xp2e out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u
xp2f out gp2 vdd_buf vdd_buf sg13_lv_pmos w=2.67u l=0.13u ng=2 as=0.908p ad=0.507p ps=6.70u pd=3.43u

.ends kq_buffer
