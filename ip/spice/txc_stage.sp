* ════════════════════════════════════════════════════════════════════════════
*  txc_stage.sp           current-starved ring inverter
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_stage in out vbn vbp vdd vss
Nps  xp   vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=12   $ 2:1 to the bias diode, long and arrayed for flicker and matching
Npi  out  in   xp   vdd  pmos_rvt l=20n nfin=8        $ switch, strong enough that the starving current sets most of the edge
Nni  out  in   xn   vss  nmos_rvt l=20n nfin=8        $ switch, as the pmos
Nns  xn   vbn  vss  vss  nmos_rvt l=40n nfin=2 m=12   $ 2:1 to the bias diode, as the pmos

* local wiring
Cxp  xp   vss  {wire*0.15f}
Cxn  xn   vss  {wire*0.15f}
.ends txc_stage
