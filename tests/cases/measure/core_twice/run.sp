* test case: the core inlined and in the cells too
.include cells.spice
* kq_core: links A and B, the drawn core
.subckt kq_core p n b0 b1 b2 b3 vdd vss
.ends kq_core
.end
