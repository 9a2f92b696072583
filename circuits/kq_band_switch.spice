* kq_band_switch: bias switch of one band line pair
.subckt kq_band_switch fb pb fline hline en en_b vdd vss
* footer line, held at vss when off
xpn fb en fline vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries only gate charge
xpp fb en_b fline vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries only gate charge
xpd fline en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-down when off

* header line, held at vdd when off
xqn pb en hline vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries only gate charge
xqp pb en_b hline vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ carries only gate charge
xpu hline en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pull-up when off
.ends kq_band_switch
