* kq_bias_loads: the stages' gates on each bias line
.subckt kq_bias_loads bin bna fba pba bnb fbb pbb vdd vss

* input stage nmos gates through their bias resistors
xrin0 bin gin0 vss rppd w=0.5u l=5.96u
xgin0 vss gin0 vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xcin0 gin0 vss cap_cmim w=17.5u l=17.5u
xrin1 bin gin1 vss rppd w=0.5u l=5.96u
xgin1 vss gin1 vss vss sg13_lv_nmos w=36u l=0.13u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xcin1 gin1 vss cap_cmim w=17.5u l=17.5u

* link inverter nmos gates, four a link
xla bna vss kq_bias_gate_rc
xlb bna vss kq_bias_gate_rc
xlc bna vss kq_bias_gate_rc
xld bna vss kq_bias_gate_rc
xle bnb vss kq_bias_gate_rc
xlf bnb vss kq_bias_gate_rc
xlg bnb vss kq_bias_gate_rc
xlh bnb vss kq_bias_gate_rc

* footers and headers of four inverters a link, all segments on
xfa vss fba vss vss kq_bias_footers
xfb vss fbb vss vss kq_bias_footers
xha vdd pba vdd vdd kq_bias_headers
xhb vdd pbb vdd vdd kq_bias_headers

.ends kq_bias_loads

* one link inverter nmos gate: bias resistor, coupling capacitor, base and segment gates
.subckt kq_bias_gate_rc line vss
xr line g vss rppd w=0.5u l=30u
xg vss g vss vss sg13_lv_nmos w=6.3u l=0.13u ng=2 as=2.142p ad=1.197p ps=13.96u pd=7.06u
xs vss g vss vss sg13_lv_nmos w=1.89u l=0.13u ng=7 as=0.6426p ad=0.6426p ps=8.54u pd=8.54u
xc g vss cap_cmim w=7.6u l=7.6u
.ends kq_bias_gate_rc

* the footer gates of one link: four bases and 28 segments
.subckt kq_bias_footers d g s b
xf0 d g s b sg13_lv_nmos w=17.8u l=0.13u ng=6 as=4.272p ad=3.382p ps=26.61u pd=20.08u
xf1 d g s b sg13_lv_nmos w=17.8u l=0.13u ng=6 as=4.272p ad=3.382p ps=26.61u pd=20.08u
xf2 d g s b sg13_lv_nmos w=17.8u l=0.13u ng=6 as=4.272p ad=3.382p ps=26.61u pd=20.08u
xf3 d g s b sg13_lv_nmos w=17.8u l=0.13u ng=6 as=4.272p ad=3.382p ps=26.61u pd=20.08u
xfs d g s b sg13_lv_nmos w=7.56u l=0.13u ng=28 as=2.5704p ad=2.5704p ps=34.16u pd=34.16u
.ends kq_bias_footers

* the header gates of one link: four bases and 28 segments
.subckt kq_bias_headers d g s b
xh0 d g s b sg13_lv_pmos w=56.7u l=0.13u ng=18 as=11.72p ad=10.77p ps=70.44u pd=63.54u
xh1 d g s b sg13_lv_pmos w=56.7u l=0.13u ng=18 as=11.72p ad=10.77p ps=70.44u pd=63.54u
xh2 d g s b sg13_lv_pmos w=56.7u l=0.13u ng=18 as=11.72p ad=10.77p ps=70.44u pd=63.54u
xh3 d g s b sg13_lv_pmos w=56.7u l=0.13u ng=18 as=11.72p ad=10.77p ps=70.44u pd=63.54u
xhs d g s b sg13_lv_pmos w=24.08u l=0.13u ng=28 as=8.1872p ad=8.1872p ps=67.2u pd=67.2u
.ends kq_bias_headers
