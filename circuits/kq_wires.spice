* kq_wires: estimated wire loads of the phase nets
* The plan's budget for the drawn core: 20 fF on each phase net of both links, 30 fF on p and n.
* Each phase net has 2 fF to each of its two neighbours in its link (k-1 and k+1), equal around the
* ring, and the rest to vss; p and n couple by 3 fF.
.subckt kq_wires p n a0 a1 a2 a3 b0 b1 b2 b3 vss
* input nets
cwp p vss 27f
cwn n vss 27f
cwpn p n 3f

* link A phase nets
cwa0 a0 vss 16f
cwa1 a1 vss 16f
cwa2 a2 vss 16f
cwa3 a3 vss 16f
cwa01 a0 a1 2f
cwa12 a1 a2 2f
cwa23 a2 a3 2f
cwa30 a3 a0 2f

* link B phase nets
cwb0 b0 vss 16f
cwb1 b1 vss 16f
cwb2 b2 vss 16f
cwb3 b3 vss 16f
cwb01 b0 b1 2f
cwb12 b1 b2 2f
cwb23 b2 b3 2f
cwb30 b3 b0 2f
.ends kq_wires
