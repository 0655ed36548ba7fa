* refbuf of the test case
.subckt refbuf a b
r1 a b 1k
.ends
