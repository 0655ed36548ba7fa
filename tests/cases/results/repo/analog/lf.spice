* lf of the test case
.subckt lf a b
r1 a b 1k
.ends
