* ════════════════════════════════════════════════════════════════════════════
*  txc_outbuf.sp          complementary clock buffer from two taps
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_outbuf tap_p tap_n ckp ckn vdd vss

* Devices above two fins are arrays of two-fin units, so that their
* threshold offsets average over the units.

* tap inverters
Np1  pa   tap_p vdd  vdd  pmos_rvt l=20n nfin=2        $ 4 fins per tap, the ring node budget
Nn1  pa   tap_p vss  vss  nmos_rvt l=20n nfin=2        $ as the pmos
Np3  na   tap_n vdd  vdd  pmos_rvt l=20n nfin=2        $ as Np1
Nn3  na   tap_n vss  vss  nmos_rvt l=20n nfin=2        $ as Np1

* skew latch
* tap_n lags tap_p by one ring stage, and the injection stage's fast fall
* leaves the taps at about 54 and 46 % duty. The latch's pull-up on pa is
* twice that on na, so pa is held high longer than na: ckp's rise waits
* for the lagging tap and ckn's comes earlier. That centres both outputs
* (nominal at ss: 50.8 and 49.3 %, with 52.9 and 46.3 % at equal pull-ups
* of 4 fins).
Np7  na   pa    vdd  vdd  pmos_rvt l=20n nfin=2        $ half of Np8, sets the pair's centre
Nn7  na   pa    vss  vss  nmos_rvt l=20n nfin=2        $ as the tap inverters
Np8  pa   na    vdd  vdd  pmos_rvt l=20n nfin=2 m=2    $ twice Np7, see above
Nn8  pa   na    vss  vss  nmos_rvt l=20n nfin=2        $ as Nn7

* output drivers
Np2  ckp  pa    vdd  vdd  pmos_rvt l=20n nfin=2 m=7    $ 17-18 ps edges into an INVx8 gate and 10 fF, p wider for equal rise and fall
Nn2  ckp  pa    vss  vss  nmos_rvt l=20n nfin=2 m=6    $ see Np2
Np4  ckn  na    vdd  vdd  pmos_rvt l=20n nfin=2 m=7    $ as Np2
Nn4  ckn  na    vss  vss  nmos_rvt l=20n nfin=2 m=6    $ as Nn2

* output keeper pair
Np5  ckn  ckp   vdd  vdd  pmos_rvt l=20n nfin=2        $ weak, holds the outputs complementary
Nn5  ckn  ckp   vss  vss  nmos_rvt l=20n nfin=2        $ as Np5
Np6  ckp  ckn   vdd  vdd  pmos_rvt l=20n nfin=2        $ as Np5
Nn6  ckp  ckn   vss  vss  nmos_rvt l=20n nfin=2        $ as Np5

* local wiring
Cpa  pa   vss  {wire*0.15f}
Cna  na   vss  {wire*0.15f}
.ends txc_outbuf
