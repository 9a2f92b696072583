* kq_segment: band unit of a link inverter
.subckt kq_segment out gn gp fline hline vdd vss
* unit inverter, gates shared with the base
xn out gn sn vss sg13_lv_nmos w=0.24u l=0.13u as=0.0816p ad=0.0816p ps=1.16u pd=1.16u $ 1/15 of the base: seven steps span the band's 1.2:1 in gm
xp out gp sp vdd sg13_lv_pmos w=0.48u l=0.13u as=0.1632p ad=0.1632p ps=1.64u pd=1.64u $ Wp/Wn 2, as the base

* limits, off at the rails when disabled
xf sn fline vss vss sg13_lv_nmos w=0.24u l=0.13u as=0.0816p ad=0.0816p ps=1.16u pd=1.16u $ 1/42 of the base footer
xh sp hline vdd vdd sg13_lv_pmos w=0.77u l=0.13u as=0.2618p ad=0.2618p ps=2.22u pd=2.22u $ 1.2x the footer's limit
.ends kq_segment
