* kq_segment: band unit of a link inverter
.subckt kq_segment out gn gp fline hline vdd vss
* unit inverter, gates shared with the base
xn out gn sn vss sg13_lv_nmos w=0.27u l=0.13u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u $ 0.043 of the base: gm,eff follows width as W^0.6, so seven units span the band's 1.2:1
xp out gp sp vdd sg13_lv_pmos w=0.54u l=0.13u as=0.1836p ad=0.1836p ps=1.76u pd=1.76u $ Wp/Wn 2, as the base

* limits, off at the rails when disabled
xf sn fline vss vss sg13_lv_nmos w=0.27u l=0.13u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u $ 34 uA at the fb density, about 3x the unit's rest current
xh sp hline vdd vdd sg13_lv_pmos w=0.86u l=0.13u as=0.2924p ad=0.2924p ps=2.4u pd=2.4u $ 1.2x the footer's limit
.ends kq_segment
