* kq_segment: band unit of a link inverter
* One unit step of gm. The nmos footer takes its gate from a switched bias line, so
* that an enabled segment adds one unit of limit current; the pmos switch is a rail
* switch. A disabled segment keeps its gate and drain load on the phase net.
.subckt kq_segment out gn gp bias en_b vdd vss
* unit inverter, gates shared with the base
xn out gn sn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Wp/Wn = 2: the pmos carries the same average current as the limited nmos
xp out gp sp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* footer: one unit of limit current from the bias line, off at vss
xf sn bias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* header: rail switch, wide so that it drops little of the pmos headroom
xs sp en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends kq_segment
