* cp of the test case
.subckt cp a b
r1 a b 1k
.ends
