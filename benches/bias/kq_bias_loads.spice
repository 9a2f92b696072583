* kq_bias_loads: the stages' gates on each bias line
.subckt kq_bias_loads bin bna fba pba bnb fbb pbb bnd bpd vdd vss

* input stage nmos gates through their bias resistors
xrin0 bin gin0 vss rppd w=0.5u l=30u
xgin0 vss gin0 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xcin0 gin0 vss cap_cmim w=10u l=10u
xrin1 bin gin1 vss rppd w=0.5u l=30u
xgin1 vss gin1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xcin1 gin1 vss cap_cmim w=10u l=10u

* link inverter nmos gates, four a link
xla bna vss kq_bias_gate_rc
xlb bna vss kq_bias_gate_rc
xlc bna vss kq_bias_gate_rc
xld bna vss kq_bias_gate_rc
xle bnb vss kq_bias_gate_rc
xlf bnb vss kq_bias_gate_rc
xlg bnb vss kq_bias_gate_rc
xlh bnb vss kq_bias_gate_rc

* footers and headers with all segments on
xfa vss fba vss vss sg13_lv_nmos w=47.5u l=0.13u ng=16 as=9.9156p ad=9.025p ps=60.1175u pd=53.58u
xfb vss fbb vss vss sg13_lv_nmos w=47.5u l=0.13u ng=16 as=9.9156p ad=9.025p ps=60.1175u pd=53.58u
xha vdd pba vdd vdd sg13_lv_pmos w=151u l=0.13u ng=40 as=29.8225p ad=28.69p ps=174.35u pd=166.2u
xhb vdd pbb vdd vdd sg13_lv_pmos w=151u l=0.13u ng=40 as=29.8225p ad=28.69p ps=174.35u pd=166.2u

* damping gates, two a cell and four cells
xdn0 bnd vss kq_bias_damp_rc
xdn1 bnd vss kq_bias_damp_rc
xdn2 bnd vss kq_bias_damp_rc
xdn3 bnd vss kq_bias_damp_rc
xdn4 bnd vss kq_bias_damp_rc
xdn5 bnd vss kq_bias_damp_rc
xdn6 bnd vss kq_bias_damp_rc
xdn7 bnd vss kq_bias_damp_rc
xdp0 bpd vdd vss kq_bias_damp_rc_p
xdp1 bpd vdd vss kq_bias_damp_rc_p
xdp2 bpd vdd vss kq_bias_damp_rc_p
xdp3 bpd vdd vss kq_bias_damp_rc_p
xdp4 bpd vdd vss kq_bias_damp_rc_p
xdp5 bpd vdd vss kq_bias_damp_rc_p
xdp6 bpd vdd vss kq_bias_damp_rc_p
xdp7 bpd vdd vss kq_bias_damp_rc_p

.ends kq_bias_loads

* one link inverter nmos gate: bias resistor, coupling capacitor, base and segment gates
.subckt kq_bias_gate_rc line vss
xr line g vss rppd w=0.5u l=60u
xg vss g vss vss sg13_lv_nmos w=5.28u l=0.13u ng=2 as=1.7952p ad=1.0032p ps=11.92u pd=6.04u
xc g vss cap_cmim w=5.5u l=5.5u
.ends kq_bias_gate_rc

* one damping nmos gate pair
.subckt kq_bias_damp_rc line vss
xr line g vss rppd w=0.5u l=60u
xg vss g vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xc g vss cap_cmim w=3u l=3u
.ends kq_bias_damp_rc

* one damping pmos gate pair
.subckt kq_bias_damp_rc_p line vdd vss
xr line g vss rppd w=0.5u l=60u
xg vdd g vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xc g vss cap_cmim w=4u l=4u
.ends kq_bias_damp_rc_p
