rc with an alter of its own source
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
alter @v1[pwl] = [ 0 0 1n 0.5 ]
tran 10p 2n
rusage totiter
.endc
.end
