* ════════════════════════════════════════════════════════════════════════════
*  txc_finedac.sp         10-bit R-2R fine current DAC
* ════════════════════════════════════════════════════════════════════════════
* The ladder's legs swing between the rails and its output sits on the bias's
* vbp diode, so the current drawn from vbp is (vbp - vth)/R with
* vth = vdd*(1023 - code)/1024.  It rises with the code and scales as vdd/R,
* like the bias core.
.subckt txc_finedac f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 iout vdd vss

* leg drivers, inverting, widths binary down to bit 5 so that each leg's
* driver resistance is the same share of its weight
Np9  l9  f9  vdd  vdd  pmos_rvt l=20n nfin=2 m=16   $ 32 fins: bit 9 sets the mid-scale carry, DNL 0.1 LSB
Nn9  l9  f9  vss  vss  nmos_rvt l=20n nfin=2 m=16
Np8  l8  f8  vdd  vdd  pmos_rvt l=20n nfin=2 m=8    $ half of bit 9
Nn8  l8  f8  vss  vss  nmos_rvt l=20n nfin=2 m=8
Np7  l7  f7  vdd  vdd  pmos_rvt l=20n nfin=2 m=4    $ half of bit 8
Nn7  l7  f7  vss  vss  nmos_rvt l=20n nfin=2 m=4
Np6  l6  f6  vdd  vdd  pmos_rvt l=20n nfin=2 m=2    $ half of bit 7
Nn6  l6  f6  vss  vss  nmos_rvt l=20n nfin=2 m=2
Np5  l5  f5  vdd  vdd  pmos_rvt l=20n nfin=2        $ half of bit 6
Nn5  l5  f5  vss  vss  nmos_rvt l=20n nfin=2
Np4  l4  f4  vdd  vdd  pmos_rvt l=20n nfin=1        $ low bits, one fin is within 0.1 LSB
Nn4  l4  f4  vss  vss  nmos_rvt l=20n nfin=1
Np3  l3  f3  vdd  vdd  pmos_rvt l=20n nfin=1
Nn3  l3  f3  vss  vss  nmos_rvt l=20n nfin=1
Np2  l2  f2  vdd  vdd  pmos_rvt l=20n nfin=1
Nn2  l2  f2  vss  vss  nmos_rvt l=20n nfin=1
Np1  l1  f1  vdd  vdd  pmos_rvt l=20n nfin=1
Nn1  l1  f1  vss  vss  nmos_rvt l=20n nfin=1
Np0  l0  f0  vdd  vdd  pmos_rvt l=20n nfin=1
Nn0  l0  f0  vss  vss  nmos_rvt l=20n nfin=1

* ladder, R = 56 kohm, so the smaller side of the span is 4 % or more at every corner
Rl9  l9  n9   {rscale*112k}
Rl8  l8  n8   {rscale*112k}
Rl7  l7  n7   {rscale*112k}
Rl6  l6  n6   {rscale*112k}
Rl5  l5  n5   {rscale*112k}
Rl4  l4  n4   {rscale*112k}
Rl3  l3  n3   {rscale*112k}
Rl2  l2  n2   {rscale*112k}
Rl1  l1  n1   {rscale*112k}
Rl0  l0  n0   {rscale*112k}
Rs9  n9  n8   {rscale*56k}
Rs8  n8  n7   {rscale*56k}
Rs7  n7  n6   {rscale*56k}
Rs6  n6  n5   {rscale*56k}
Rs5  n5  n4   {rscale*56k}
Rs4  n4  n3   {rscale*56k}
Rs3  n3  n2   {rscale*56k}
Rs2  n2  n1   {rscale*56k}
Rs1  n1  n0   {rscale*56k}
Rt   n0  vdd  {rscale*112k}                          $ termination, one more leg held high
Ro   n9  iout {rscale*1k}                            $ output strap

* local wiring
Cn9  n9  vss  {wire*0.15f}
Cl9  l9  vss  {wire*0.15f}
Cl8  l8  vss  {wire*0.15f}
.ends txc_finedac
