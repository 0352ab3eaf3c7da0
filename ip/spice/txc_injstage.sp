* ════════════════════════════════════════════════════════════════════════════
*  txc_injstage.sp        ring stage with edge-replacement injection
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_injstage a w j out vbn vbp vdd vss

* starving, as txc_stage
Nps  xp   vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=12   $ same starving device as txc_stage so the five stages match
Nns  xn   vbn  vss  vss  nmos_rvt l=40n nfin=2 m=12   $ as the pmos

* pull-up
Npa  out  a    y    vdd  pmos_rvt l=20n nfin=2 m=5    $ ring input, two fins more than txc_stage, which makes up for the series device
Npw  y    w    xp   vdd  pmos_rvt l=20n nfin=8        $ series window device, wide enough that the starving sets the edge
Npj  out  j    xp   vdd  pmos_rvt l=20n nfin=4        $ as strong as the a and w pair, so w rising on a rising out does not cut it to a runt

* pull-down
Nna  out  a    x    vss  nmos_rvt l=20n nfin=2 m=5    $ ring input as the pmos, arrayed so the detector can copy one unit
Nnw  out  w    x    vss  nmos_rvt l=20n nfin=8        $ the early injected edge, near the a array so that both sides match
Nnj  x    j    xn   vss  nmos_rvt l=20n nfin=16       $ wide so the series gate adds little to the delay from a

* local wiring
Cxp  xp   vss  {wire*0.15f}
Cxn  xn   vss  {wire*0.15f}
Cx   x    vss  {wire*0.15f}
Cy   y    vss  {wire*0.15f}
.ends txc_injstage
