rc for the command checks
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.end
