rc with an alter of a device that does not exist
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
alter @vnone[pwl] = [ 0 0 1n 1 ]
tran 10p 2n
rusage totiter
.endc
.end
