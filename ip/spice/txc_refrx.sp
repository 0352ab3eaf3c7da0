* ════════════════════════════════════════════════════════════════════════════
*  txc_refrx.sp           self-biased reference clock receiver
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_refrx refin ref vdd vss

* coupling and self-bias
Cin  refin  x    {cscale*200f}                          $ large against the receiver gate, little swing is lost
Rfb  x      y    {rscale*100k}                          $ R*Cin of 20 ns, duty settled within about 100 ns

* receiver inverter
* Sized for noise rather than speed, because its output noise sets the added
* jitter on slow input edges. With refin idle it rests at its trip point and
* draws the block's largest current (about 50 uW at tt).
Np1  y   x   vdd  vdd  pmos_rvt l=40n nfin=4 m=12       $ long for gain at the trip point, wide for low output noise
Nn1  y   x   vss  vss  nmos_rvt l=40n nfin=4 m=12       $ as the pmos

* sharpening chain
Np2  z1  y   vdd  vdd  pmos_rvt l=20n nfin=4 m=3        $ fanout of 4 from the receiver
Nn2  z1  y   vss  vss  nmos_rvt l=20n nfin=4 m=3        $ as the pmos
Np3  z2  z1  vdd  vdd  pmos_rvt l=20n nfin=4            $ light stage, fast edge
Nn3  z2  z1  vss  vss  nmos_rvt l=20n nfin=4            $ as the pmos
Np4  ref z2  vdd  vdd  pmos_rvt l=20n nfin=4            $ drives a 2-fin gate and the route in about 6 ps
Nn4  ref z2  vss  vss  nmos_rvt l=20n nfin=4            $ as the pmos

* local wiring
Cx   x   vss  {wire*0.15f}
Cy   y   vss  {wire*0.15f}
Cz1  z1  vss  {wire*0.15f}
Cz2  z2  vss  {wire*0.15f}
.ends txc_refrx
