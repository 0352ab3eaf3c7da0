supply droop: the IP's vdd stepped by an alter, the loads' vdl held
vdd vdd 0 0.7
vdl vdl 0 0.7
r1 vdd 0 1k
r2 vdl 0 1k
.end
