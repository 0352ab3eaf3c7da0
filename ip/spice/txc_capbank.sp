* ════════════════════════════════════════════════════════════════════════════
*  txc_capbank.sp         7-bit switched-capacitor band bank
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_capbank node b6 b5 b4 b3 b2 b1 b0 vdd vss

* binary capacitors, unit 60 aF
C6   node  x6   {cscale*3.84f}
C5   node  x5   {cscale*1.92f}
C4   node  x4   {cscale*0.96f}
C3   node  x3   {cscale*0.48f}
C2   node  x2   {cscale*0.24f}
C1   node  x1   {cscale*0.12f}
C0   node  x0   {cscale*0.06f}

* bottom-plate switches, R*C below 3 ps on every bit
N6   x6   b6   vss  vss  nmos_rvt l=20n nfin=2 m=8   $ 3.84 fF: about 250 ohm
N5   x5   b5   vss  vss  nmos_rvt l=20n nfin=2 m=4
N4   x4   b4   vss  vss  nmos_rvt l=20n nfin=2 m=2
N3   x3   b3   vss  vss  nmos_rvt l=20n nfin=2       $ 0.48 fF: 2 fins are ample
N2   x2   b2   vss  vss  nmos_rvt l=20n nfin=1       $ smallest device for the low bits
N1   x1   b1   vss  vss  nmos_rvt l=20n nfin=1
N0   x0   b0   vss  vss  nmos_rvt l=20n nfin=1

* local wiring
Cx6  x6   vss  {wire*0.15f}
Cx5  x5   vss  {wire*0.15f}
Cx4  x4   vss  {wire*0.15f}
Cx3  x3   vss  {wire*0.15f}
Cx2  x2   vss  {wire*0.15f}
Cx1  x1   vss  {wire*0.15f}
Cx0  x0   vss  {wire*0.15f}
.ends txc_capbank
