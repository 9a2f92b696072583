* test case: a deck with the core's schematic inlined, as the sign-off writes it
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
* kq_core: links A and B, the drawn core
.subckt kq_core p n b0 b1 b2 b3 vdd vss
xa p p n n a0 a1 a2 a3 vdd vss kq_link cw=4.8u
.ends kq_core
xcore p n b0 b1 b2 b3 vdd vss kq_core
.end
