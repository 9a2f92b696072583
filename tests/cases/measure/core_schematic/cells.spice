* The cells of bench quad (test case)
* kq_bias
.subckt kq_bias bin vdd vss
xr1 vdd bin vss rppd w=0.5u l=200u
.ends kq_bias
