* vco of the test case
.subckt vco a b
r1 a b 1k
.ends
