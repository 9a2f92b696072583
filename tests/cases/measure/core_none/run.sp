* test case: a deck without the core
.include cells.spice
.end
