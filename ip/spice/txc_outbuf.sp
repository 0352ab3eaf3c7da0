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
* the skew ahead of the drivers. Its pmos:nmos ratio sets the fight on the two
* edges and so the duty: 1:1 raises it by about 2 % against 3:2, and 4:2 lowers
* it by about 1.5 %, which takes back the rise from the injection stage's lvt
* a device (seed 2 at ss: 55.1 % at 3:2, 53.7 % at 4:2).
Np7  na   pa    vdd  vdd  pmos_rvt l=20n nfin=4   $ 4:2 centres the duty at ss, the corner that spreads highest
Nn7  na   pa    vss  vss  nmos_rvt l=20n nfin=2   $ see Np7
Np8  pa   na    vdd  vdd  pmos_rvt l=20n nfin=4   $ as Np7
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
