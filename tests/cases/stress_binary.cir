stress_scan case: a binary raw file with a known worst pair (written for tests/test_measure.py)
V1 a 0 pwl(0 0 1n 1.2 2n 0.3)
V2 b 0 pwl(0 0 1n -0.3 2n 0)
V3 c 0 0.6
V4 w 0 pwl(0 1.2 2n 0.5)
R1 a 0 1k
R2 b 0 1k
.control
tran 10p 2n
write $rawfile v(a) v(b) v(c) v(w)
.endc
.end
