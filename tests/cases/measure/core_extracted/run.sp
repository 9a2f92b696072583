* test case: a deck whose core comes from the sign-off's cells, extracted
.include cells.spice
xcore p n b0 b1 b2 b3 vdd vss kq_core
.end
