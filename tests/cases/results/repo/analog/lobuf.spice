* lobuf of the test case
.subckt lobuf a b
r1 a b 1k
.ends
