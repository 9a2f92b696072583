* kq_link_inverter: split-gate link inverter with its band bank
* The two gates are AC-coupled apart. The nmos gate sits on the bias line bn, so the
* nmos is always driven hard enough for the footers to set the average current; the
* pmos gate is self-biased from the inverter's own output, which holds the output at
* the level where the pmos carries that current. gm,eff then follows the limit current
* and not the corner's threshold voltages.
.subckt kq_link_inverter in out bn fb f1 f2 f3 f4 f5 f6 f7 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 vdd vss
* gate coupling, at least 5x the gate it drives (6 fF nmos, 14 fF pmos, from an AC run at typical)
xccn in gn cap_cmim w=5.5u l=5.5u
xccp in gp cap_cmim w=7.5u l=7.5u

* gate bias, R*(Cc+Cg) near 3.0 ns for the pmos gate (31 kOhm), so five fit in 20 ns
xrn bn gn vss rppd w=0.5u l=60u
xrp out gp vss rppd w=0.5u l=60u

* base inverter, wide enough that the footers and not its own drive set the current at ss, 1.08 V, -40 C
xn out gn sn vss sg13_lv_nmos w=3.6u l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xp out gp vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u

* base footer: 34 units of limit current, so that each of the seven segments adds 1/34
xf sn fb vss vss sg13_lv_nmos w=10.2u l=0.13u ng=4 as=2.703p ad=1.938p ps=17.42u pd=11.72u

* band bank
xs1 out gn gp f1 en_b1 vdd vss kq_segment
xs2 out gn gp f2 en_b2 vdd vss kq_segment
xs3 out gn gp f3 en_b3 vdd vss kq_segment
xs4 out gn gp f4 en_b4 vdd vss kq_segment
xs5 out gn gp f5 en_b5 vdd vss kq_segment
xs6 out gn gp f6 en_b6 vdd vss kq_segment
xs7 out gn gp f7 en_b7 vdd vss kq_segment
.ends kq_link_inverter
