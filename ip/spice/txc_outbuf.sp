* ════════════════════════════════════════════════════════════════════════════
*  txc_outbuf.sp          complementary clock buffer from two taps
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_outbuf tap_p tap_n ckp ckn vdd vss

* tap inverters
Np1  pa   tap_p vdd  vdd  pmos_rvt l=20n nfin=2   $ 4 fins per tap, the ring node budget
Nn1  pa   tap_p vss  vss  nmos_rvt l=20n nfin=2   $ as the pmos
Np3  na   tap_n vdd  vdd  pmos_rvt l=20n nfin=2   $ as Np1
Nn3  na   tap_n vss  vss  nmos_rvt l=20n nfin=2   $ as Np1

* skew latch
* tap_n lags tap_p by one ring stage. The latch is made stronger than the tap
* inverters so that it flips only once both taps have switched, which removes
* the skew ahead of the drivers. Its 3:2 pmos:nmos ratio balances the fight on
* the two edges, where 1:1 costs about 2 % of duty.
Np7  na   pa    vdd  vdd  pmos_rvt l=20n nfin=3   $ 3:2 balances rise and fall against the 2-fin tap inverters
Nn7  na   pa    vss  vss  nmos_rvt l=20n nfin=2   $ see Np7
Np8  pa   na    vdd  vdd  pmos_rvt l=20n nfin=3   $ as Np7
Nn8  pa   na    vss  vss  nmos_rvt l=20n nfin=2   $ as Nn7

* output drivers
Np2  ckp  pa    vdd  vdd  pmos_rvt l=20n nfin=14  $ 17-18 ps edges into an INVx8 gate and 10 fF, p wider for equal rise and fall
Nn2  ckp  pa    vss  vss  nmos_rvt l=20n nfin=12  $ see Np2
Np4  ckn  na    vdd  vdd  pmos_rvt l=20n nfin=14  $ as Np2
Nn4  ckn  na    vss  vss  nmos_rvt l=20n nfin=12  $ as Nn2

* output keeper pair
Np5  ckn  ckp   vdd  vdd  pmos_rvt l=20n nfin=2   $ weak, holds the outputs complementary
Nn5  ckn  ckp   vss  vss  nmos_rvt l=20n nfin=2   $ as Np5
Np6  ckp  ckn   vdd  vdd  pmos_rvt l=20n nfin=2   $ as Np5
Nn6  ckp  ckn   vss  vss  nmos_rvt l=20n nfin=2   $ as Np5

* local wiring
Cpa  pa   vss  {wire*0.15f}
Cna  na   vss  {wire*0.15f}
.ends txc_outbuf
