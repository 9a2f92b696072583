* The cells of bench quad (test case)
* kq_core, extracted by Magic
.subckt kq_core p n b0 b1 b2 b3 vdd vss
X0 b2 net_1 vss rppd l=10u w=0.5u
C1 a0 vss 1.5f
.ends kq_core
