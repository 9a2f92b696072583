* kq_core_wires: estimated wire loads of the core
* One rule for every net of the drawn core until its extraction replaces this file:
* 0.2 fF per um of route (Metal2 over substrate with neighbours), over a route of
* 10 um for a net inside one inverter and 25 um for a phase net that crosses the core.
.subckt kq_core_wires p n a0 a1 a2 a3 b0 b1 b2 b3 vss
* link A inputs, 25 um
cwp p vss 5f
cwn n vss 5f
* link A outputs, 25 um
cwa0 a0 vss 5f
cwa1 a1 vss 5f
cwa2 a2 vss 5f
cwa3 a3 vss 5f
* link B outputs, 25 um
cwb0 b0 vss 5f
cwb1 b1 vss 5f
cwb2 b2 vss 5f
cwb3 b3 vss 5f
.ends kq_core_wires
