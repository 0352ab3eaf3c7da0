* ════════════════════════════════════════════════════════════════════════════
*  txc_stage.sp           current-starved ring inverter
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_stage in out vbn vbp vdd vss
Nps  xp   vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=100  $ 100:12 to the bias diode, long and arrayed for flicker and matching
Npi  out  in   xp   vdd  pmos_lvt l=20n nfin=4 m=8    $ lvt and 32 fins, about 0.1 V across it at the starving current, so the current sets the edge even at ss
Nni  out  in   xn   vss  nmos_lvt l=20n nfin=4 m=8    $ as the pmos
Nns  xn   vbn  vss  vss  nmos_rvt l=40n nfin=2 m=80   $ 80:12 to the bias diode, balances the pmos current

* local wiring
Cxp  xp   vss  {wire*0.15f}
Cxn  xn   vss  {wire*0.15f}
.ends txc_stage
