* kq_input: LO input inverters
.subckt kq_input lo_p lo_n p n bin vdd vss
* coupling
xcnp lo_p gnp cap_cmim w=17.5u l=17.5u $ 462 fF, 7.3x the nmos gate with its Miller part (63 fF), 5.4x at fast_cold
xcpp lo_p gpp cap_cmim w=20.5u l=20.5u $ 634 fF, 7.3x the pmos gate with its Miller part (86 fF), 5.8x at fast_cold
xcnn lo_n gnn cap_cmim w=17.5u l=17.5u $ 462 fF
xcpn lo_n gpn cap_cmim w=20.5u l=20.5u $ 634 fF

* gate bias
xrnp bin gnp vss rppd w=0.5u l=5.96u $ 3.1 kOhm, 1.6 ns with 525 fF; 2.0 ns at wcs
xrpp n gpp vss rppd w=0.5u l=4.33u $ 2.25 kOhm, 1.6 ns with 724 fF; 2.0 ns at wcs
xrnn bin gnn vss rppd w=0.5u l=5.96u $ 3.1 kOhm
xrpn p gpn vss rppd w=0.5u l=4.33u $ 2.25 kOhm

* inverters, lo_p drives n so that p follows lo_p
xnp n gnp vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u $ 24x the bin diode at 30 uA/um, 1.08 mA at rest; width barely moves the swing per mW, which the current sets
xpp n gpp vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=14.58p ad=13.68p ps=87.72u pd=81.12u $ Wp/Wn 2
xnn p gnn vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u $ 24x the bin diode
xpn p gpn vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 as=14.58p ad=13.68p ps=87.72u pd=81.12u $ Wp/Wn 2
.ends kq_input
