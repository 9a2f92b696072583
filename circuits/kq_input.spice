* kq_input: LO input inverters
* Each side squares up and isolates the LO. The two gates of each inverter are AC-coupled
* apart: the nmos gate sits on a mirror of the input stage's own bias diode, which sets the
* inverter's current at every corner, and an rppd from the output to the pmos gate holds
* the output where the pmos carries that current. A plain self-biased inverter has almost
* no gain at ss, 1.08 V and -40 C, where its trip point is near both thresholds.
.subckt kq_input lo_p lo_n p n vdd vss
* bias: about 30 uA into a 1 um diode, mirrored 10:1 into each nmos
xrref vdd bn vss rppd w=1u l=80u
xmref bn bn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbn bn vss cap_cmim w=10u l=10u

* coupling, 5x the gate it drives (about 25 fF nmos, 45 fF pmos)
xcnp lo_p gnp cap_cmim w=10u l=10u
xcpp lo_p gpp cap_cmim w=14u l=14u
xcnn lo_n gnn cap_cmim w=10u l=10u
xcpn lo_n gpn cap_cmim w=14u l=14u

* gate bias, R*(Cc+Cg) near 2.6 ns
xrnp bn gnp vss rppd w=0.5u l=30u
xrpp n gpp vss rppd w=0.5u l=15u
xrnn bn gnn vss rppd w=0.5u l=30u
xrpn p gpn vss rppd w=0.5u l=15u

* the inverter on lo_p drives n, so that p is in phase with lo_p
* gain of about 2 into link A's inputs (about 55 fF each)
xnp n gnp vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xpp n gpp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
xnn p gnn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xpn p gpn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
.ends kq_input
