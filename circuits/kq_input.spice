* kq_input: LO input inverters
.subckt kq_input lo_p lo_n p n bin vdd vss
* coupling
xcnp lo_p gnp cap_cmim w=10u l=10u $ 150 fF, 5x the nmos gate
xcpp lo_p gpp cap_cmim w=14u l=14u $ 290 fF, 5x the pmos gate
xcnn lo_n gnn cap_cmim w=10u l=10u $ 150 fF
xcpn lo_n gpn cap_cmim w=14u l=14u $ 290 fF

* gate bias
xrnp bin gnp vss rppd w=0.5u l=30u $ 15.6 kOhm, 2.6 ns
xrpp n gpp vss rppd w=0.5u l=15u $ 7.8 kOhm, 2.6 ns
xrnn bin gnn vss rppd w=0.5u l=30u $ 15.6 kOhm
xrpn p gpn vss rppd w=0.5u l=15u $ 7.8 kOhm

* inverters, lo_p drives n so that p follows lo_p
xnp n gnp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10x the bin diode, 300 uA at typical
xpp n gpp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ Wp/Wn 2
xnn p gnn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10x the bin diode
xpn p gpn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u $ Wp/Wn 2
.ends kq_input
