* kq_link_inverter: split-gate link inverter with its band bank
.subckt kq_link_inverter in out bn fb pb f1 f2 f3 f4 f5 f6 f7 h1 h2 h3 h4 h5 h6 h7 vdd vss
* gate coupling
xccn in gn cap_cmim w=7.6u l=7.6u $ 88 fF, 5.6x the nmos gates with their Miller part, link B at fast_cold
xccp in gp cap_cmim w=9.6u l=9.6u $ 140 fF, 6.7x the pmos gates, link B at fast_cold

* gate bias
xrn bn gn vss rppd w=0.5u l=30u $ 15.6 kOhm, 1.6 ns with 101 fF
xrp out gp vss rppd w=0.5u l=18.5u $ 9.6 kOhm, 1.5 ns with 158 fF

* base inverter
xn out gn sn vss sg13_lv_nmos w=6.3u l=0.13u ng=2 as=2.142p ad=1.197p ps=13.96u pd=7.06u $ gm,eff 3.2 and 2.6 mS in link A's pairs, 3.1 mS in link B's, typ 5.4 GHz: the stagger
xp out gp sp vdd sg13_lv_pmos w=12.6u l=0.13u ng=4 as=3.339p ad=2.394p ps=21.02u pd=14.12u $ Wp/Wn 2

* base limits
xf sn fb vss vss sg13_lv_nmos w=17.8u l=0.13u ng=6 as=4.272p ad=3.382p ps=26.61u pd=20.08u $ 2.2 mA at the fb density, 8 to 9x the base rest current, cuts only peaks
xh sp pb vdd vdd sg13_lv_pmos w=56.7u l=0.13u ng=18 as=11.72p ad=10.77p ps=70.44u pd=63.54u $ 1.2x the footer's limit

* band bank
xs1 out gn gp f1 h1 vdd vss kq_segment
xs2 out gn gp f2 h2 vdd vss kq_segment
xs3 out gn gp f3 h3 vdd vss kq_segment
xs4 out gn gp f4 h4 vdd vss kq_segment
xs5 out gn gp f5 h5 vdd vss kq_segment
xs6 out gn gp f6 h6 vdd vss kq_segment
xs7 out gn gp f7 h7 vdd vss kq_segment
.ends kq_link_inverter
