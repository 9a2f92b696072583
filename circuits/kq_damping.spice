* kq_damping: common-mode damping of one opposite-phase pair
* Nauta's arrangement: two inverters loaded by themselves and two cross-coupled. For the
* differential signal their currents cancel; a pattern in which both nets move together
* sees a conductance of 2 gm on each net, which damps the link loop that would otherwise
* oscillate with no signal.
.subckt kq_damping a b vdd vss
* self-loaded pair
xna a a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpa a a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb b b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb b b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* cross-coupled pair, the same size so that the differential currents cancel
xnab b a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpab b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnba a b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpba a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends kq_damping
