* ════════════════════════════════════════════════════════════════════════════
*  txc_capbank.sp         7-bit switched-capacitor band bank
* ════════════════════════════════════════════════════════════════════════════
* An open bit still adds its capacitor in series with its switched net, and
* that net carries a fixed wire load that cscale does not move. Bits b6 to b3
* are therefore built from identical cells of eight steps, each with its own
* switch and net, so their weights stay binary at every corner. The cells of
* one bit sit at the same voltage and are written as one cell scaled by the
* count. Only b2 to b0 are single cells, sized so that each closes its own
* weight with the wire load counted.
.subckt txc_capbank node b6 b5 b4 b3 b2 b1 b0 vdd vss

* capacitors, 0.3 fF a step at tt
C6   node  x6   {cscale*8*2.599f}                      $ 8 cells
C5   node  x5   {cscale*4*2.599f}                      $ 4 cells
C4   node  x4   {cscale*2*2.599f}                      $ 2 cells
C3   node  x3   {cscale*2.599f}                        $ 1 cell, 2.4 fF closed less open
C2   node  x2   {cscale*1.361f}                        $ 1.2 fF closed less open
C1   node  x1   {cscale*0.740f}                        $ 0.6 fF closed less open
C0   node  x0   {cscale*0.416f}                        $ 0.3 fF closed less open

* switches, fins in proportion to the capacitor so every bit has the same R*C
N6   x6   b6   vss  vss  nmos_rvt l=20n nfin=6 m=8
N5   x5   b5   vss  vss  nmos_rvt l=20n nfin=6 m=4
N4   x4   b4   vss  vss  nmos_rvt l=20n nfin=6 m=2
N3   x3   b3   vss  vss  nmos_rvt l=20n nfin=6
N2   x2   b2   vss  vss  nmos_rvt l=20n nfin=3
N1   x1   b1   vss  vss  nmos_rvt l=20n nfin=2
N0   x0   b0   vss  vss  nmos_rvt l=20n nfin=1

* local wiring, one net a cell
Cx6  x6   vss  {8*wire*0.15f}
Cx5  x5   vss  {4*wire*0.15f}
Cx4  x4   vss  {2*wire*0.15f}
Cx3  x3   vss  {wire*0.15f}
Cx2  x2   vss  {wire*0.15f}
Cx1  x1   vss  {wire*0.15f}
Cx0  x0   vss  {wire*0.15f}
.ends txc_capbank
