* kq_buffer output buffer
.subckt kq_buffer in out vdd_buf vss

* stage 1
xc1 in g1 cap_cmim w=7u l=7u $ 75 fF, ten times the stage-1 gate, so the link node sees about 9 fF
xr1 s1 g1 vss rppd w=0.5u l=72u $ 36.7 kOhm, R*(Cc+Cg) = 3.0 ns typical, 3.7 ns at wcs and 85 C
xn1 s1 g1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ largest gate that keeps the input near 10 fF at fast_cold
xp1 s1 g1 vdd_buf vdd_buf sg13_lv_pmos w=2.6u l=0.13u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ p/n 1.3: the gain of p/n 2 for less capacitance

* stage 2
xc2 g2 s1 cap_cmim w=8.5u l=8.5u $ 110 fF, ten times the stage-2 gate
xr2 s2 g2 vss rppd w=0.5u l=49u $ 25.0 kOhm, 3.0 ns
xn2 s2 g2 vss vss sg13_lv_nmos w=3.1u l=0.13u ng=2 as=1.054p ad=0.589p ps=7.56u pd=3.86u $ taper 1.55: a steeper taper loses gain at 5.9 GHz
xp2 s2 g2 vdd_buf vdd_buf sg13_lv_pmos w=4.0u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ p/n 1.3

* stage 3
xc3 g3 s2 cap_cmim w=10.5u l=10.5u $ 167 fF, ten times the stage-3 gate
xr3 s3 g3 vss rppd w=0.5u l=32u $ 16.4 kOhm, 3.0 ns
xn3 s3 g3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u $ taper 1.55
xp3 s3 g3 vdd_buf vdd_buf sg13_lv_pmos w=6.2u l=0.13u ng=4 as=1.643p ad=1.178p ps=11.42u pd=7.72u $ p/n 1.3

* stage 4
xc4 g4 s3 cap_cmim w=13u l=13u $ 256 fF, ten times the stage-4 gate
xr4 s4 g4 vss rppd w=0.5u l=21u $ 10.8 kOhm, 3.0 ns
xn4 s4 g4 vss vss sg13_lv_nmos w=7.4u l=0.13u ng=4 as=1.961p ad=1.406p ps=13.22u pd=8.92u $ taper 1.55
xp4 s4 g4 vdd_buf vdd_buf sg13_lv_pmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u $ p/n 1.3

* output stage
xc5 g5 s4 cap_cmim w=16.5u l=16.5u $ 411 fF, ten times the output-stage gate
xr5 out g5 vss rppd w=0.5u l=13u $ 6.7 kOhm, 3.0 ns
xn5 out g5 vss vss sg13_lv_nmos w=11.6u l=0.13u ng=8 as=2.639p ad=2.204p ps=18.14u pd=14.64u $ fanout 1.8 into the switch gate and wire; wider buys little swing for its power
xp5 out g5 vdd_buf vdd_buf sg13_lv_pmos w=15.0u l=0.13u ng=8 as=3.4125p ad=2.85p ps=22.39u pd=18.04u $ p/n 1.3

.ends kq_buffer
