* ════════════════════════════════════════════════════════════════════════════
*  txc_injstage.sp        ring stage with edge-replacement injection
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_injstage a w j out vbn vbp vdd vss

* starving, as txc_stage
Nps  xp   vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=400  $ four times the stage's array, since it works in triode behind the series window device
Nns  xn   vbn  vss  vss  nmos_rvt l=40n nfin=2 m=320  $ as the pmos

* pull-up
Npa  out  a    y    vdd  pmos_lvt l=20n nfin=2 m=20   $ ring input, lvt as the stage's switch, 8 fins more for the series device
Npw  y    w    xp   vdd  pmos_rvt l=20n nfin=16       $ wide so the series window device adds little to the delay from a
Npj  out  j    xp   vdd  pmos_rvt l=20n nfin=4        $ strong enough that w rising on a rising out does not cut it to a runt

* pull-down
Nna  out  a    x    vss  nmos_lvt l=20n nfin=2 m=32   $ ring input; lvt, so that it switches on the slow edge of a as early as j does on its sharp one (J less A at lock 0.1 ps at tt in the 3.5 GHz mode, 4.4 ps with rvt); 64 fins for the series device
Nnw  out  w    x    vss  nmos_lvt l=20n nfin=24       $ the early injected edge, near the a array behind the j device; lvt and 24 fins, so that a late ring held at w's rise at ss is brought back faster than a 1 % step drifts it, while at ff an injection at w still leaves out a quarter of the period
Nnj  x    j    xn   vss  nmos_lvt l=20n nfin=16       $ wide so the series gate adds little to the delay from a; lvt as the a device, so the edge from j follows the edge from a over corners (J less A at lock -4.0 ps at ss in the 4.5 GHz mode with rvt, -1.1 ps with lvt)

* local wiring
Cxp  xp   vss  {wire*0.15f}
Cxn  xn   vss  {wire*0.15f}
Cx   x    vss  {wire*0.15f}
Cy   y    vss  {wire*0.15f}
.ends txc_injstage
