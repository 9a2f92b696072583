* kq_link_inverter: split-gate link inverter with its band bank
.subckt kq_link_inverter in out bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss
* gate coupling
xccn in gn cap_cmim w=5.5u l=5.5u $ 45 fF, 5x the nmos gates (base and segments)
xccp in gp cap_cmim w=7.5u l=7.5u $ 85 fF, 5x the pmos gates

* gate bias
xrn bn gn vss rppd w=0.5u l=60u $ 31 kOhm, 1.6 ns with 51 fF
xrp out gp vss rppd w=0.5u l=30u $ 15.6 kOhm, 1.5 ns with 99 fF; 31 kOhm left link B ringing near 160 MHz at slow_cold

* base inverter
xn out gn sn vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u $ 120 uA at the bn density, below its footer
xp out gp sp vdd sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u $ Wp/Wn 2

* base limits
xf sn fb vss vss sg13_lv_nmos w=10.2u l=0.13u ng=4 as=2.703p ad=1.938p ps=17.42u pd=11.72u $ about 11x the base rest current at the fb density, cuts only peaks
xh sp pb vdd vdd sg13_lv_pmos w=32.4u l=0.13u ng=12 as=6.966p ad=6.156p ps=42.96u pd=36.96u $ 1.2x the footer's limit

* band bank
xs1 out gn gp f1 h1 vdd vss kq_segment
xs2 out gn gp f2 h2 vdd vss kq_segment
xs3 out gn gp f3 h3 vdd vss kq_segment
xs4 out gn gp f4 h4 vdd vss kq_segment
xs5 out gn gp f5 h5 vdd vss kq_segment
xs6 out gn gp f6 h6 vdd vss kq_segment
xs7 out gn gp f7 h7 vdd vss kq_segment
.ends kq_link_inverter
