* kq_damping: common-mode damping of one opposite-phase pair
.subckt kq_damping a b bnd bpd vdd vss
* gate coupling from each net
xcna a gna cap_cmim w=3u l=3u $ 14 fF, 5x two nmos gates
xcpa a gpa cap_cmim w=4u l=4u $ 24 fF, 5x two pmos gates
xcnb b gnb cap_cmim w=3u l=3u $ 14 fF
xcpb b gpb cap_cmim w=4u l=4u $ 24 fF

* gate bias from kq_bias
xrna bnd gna vss rppd w=0.5u l=60u $ 31 kOhm, 0.5 ns
xrpa bpd gpa vss rppd w=0.5u l=60u $ 31 kOhm, 0.8 ns
xrnb bnd gnb vss rppd w=0.5u l=60u $ 31 kOhm
xrpb bpd gpb vss rppd w=0.5u l=60u $ 31 kOhm

* self-loaded pair
xna a gna vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 uA, mirror of bnd
xpa a gpa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 10 uA, mirror of bpd
xnb b gnb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 10 uA
xpb b gpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 10 uA

* cross-coupled pair, equal so the differential currents cancel
xnab b gna vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xna
xpab b gpa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpa
xnba a gnb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xnb
xpba a gpb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xpb
.ends kq_damping
