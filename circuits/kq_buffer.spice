* kq_buffer output buffer
.subckt kq_buffer in out ibias vdd_buf vss

* bias diode and line
xmd ibias ibias vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u $ 50 uA at 77 uA/um; at 62 uA/um stage 1's threshold part of the delay spread was 0.31 against 0.27 ps
xcb ibias vss cap_cmim w=18u l=18u $ 0.49 pF; four on kq_top's shared line with four diodes give about 1 ns

* stage 1, split gate
xcn1 in gn1 cap_cmim w=7.6u l=7.6u $ 88 fF, 7.9 times the gate with its Miller part at typ
xcp1 in gp1 cap_cmim w=13.1u l=13.1u $ 261 fF, 12 times the gate
xrn1 ibias gn1 vss rppd w=0.5u l=22.2u $ 11.4 kOhm, 1 ns
xrp1 s1 gp1 vss rppd w=0.5u l=18.7u $ 9.6 kOhm, 2.5 ns before the loop gain
xn1 s1 gn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 310 uA at rest; 0.18 um takes its threshold part of the delay spread from 0.27 to 0.22 ps for 0.02 Vpp and 2 fF of input
xp1a s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p/n 3 keeps the rest point at 0.41 V at slow_hot
xp1b s1 gp1 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ two instances, two length draws

* stage 2, split gate
xcn2 s1 gn2 cap_cmim w=9.6u l=9.6u $ 141 fF, 7.7 times the gate at typ
xcp2 s1 gp2 cap_cmim w=15.2u l=15.2u $ 348 fF, 12.7 times the gate at typ
xrn2 ibias gn2 vss rppd w=0.5u l=13.8u $ 7.1 kOhm, 1 ns
xrp2 s2 gp2 vss rppd w=0.5u l=14u $ 7.2 kOhm, 2.5 ns before the loop gain
xn2 s2 gn2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 620 uA at rest; fanout 2 from stage 1
xp2a s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ four instances halve the pmos length part (0.31 to 0.14 ps)
xp2b s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ p/n 2
xp2c s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp2d s2 gp2 vdd_buf vdd_buf sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* output stage, plain and self-biased
xc3 s2 g3 cap_cmim w=20.3u l=20.3u $ 620 fF, 5.6 times the gate at fast_cold; a larger one needs a smaller xr3 for the same 2.5 ns, and xr3 loads the output
xr3 out g3 vss rppd w=0.5u l=7.8u $ 4 kOhm, 2.5 ns; 20 kOhm left the phase moving for 100 LO periods
xn3 out g3 vss vss sg13_lv_nmos w=14u l=0.15u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u $ smallest with 0.85 Vpp at slow_hot 5.9 GHz; 0.15 um lowers its threshold at the trip point
xp3a out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ six instances take the pmos length part from 0.35 to 0.15 ps
xp3b out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ p/n 2.6
xp3c out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp3d out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp3e out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xp3f out g3 vdd_buf vdd_buf sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends kq_buffer
