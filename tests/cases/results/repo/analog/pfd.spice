* pfd of the test case
.subckt pfd a b
r1 a b 1k
.ends
