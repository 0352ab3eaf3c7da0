* ════════════════════════════════════════════════════════════════════════════
*  txc_div.sp             divide-by-14/16/18 feedback divider
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_div ck divsel1 divsel0 hold tc fdiv vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  TSPC divide-by-2 prescaler
* ────────────────────────────────────────────────────────────────────────────
* Hold discharges pb on the next high ck, so q parks high and the counter
* clock parks low. The restart is therefore timed by ck, not by hold.
* The ck phase an early injection cuts is always the one in which q falls.
* Nnq3 keeps pulling q down once c2 has started to rise, so a fall that the
* short phase only starts still completes after ck has fallen. The q pull-down
* is slvt because rvt left q at 0.39 V, above the c2 trip, after a 0.11 UI
* phase at ss.
Npa1  pa1  q     vdd  vdd  pmos_rvt l=20n nfin=1   $ single fin keeps the ck tap at 4 fins
Npa2  pa   ck    pa1  vdd  pmos_rvt l=20n nfin=1   $ ck tap load
Nna   pa   q     vss  vss  nmos_rvt l=20n nfin=1   $ minimum
Npb   pb   ck    vdd  vdd  pmos_rvt l=20n nfin=1   $ ck tap load
Nnb1  pb   pa    pb1  vss  nmos_rvt l=20n nfin=1   $ minimum
Nnbh  pb   hold  pb1  vss  nmos_rvt l=20n nfin=1   $ restart, minimum
Nnb2  pb1  ck    vss  vss  nmos_rvt l=20n nfin=1   $ ck tap load
Npq   q    pb    vdd  vdd  pmos_rvt l=20n nfin=2   $ drives the clock inverter
Nnq1  q    pb    q1   vss  nmos_slvt l=20n nfin=2  $ slvt, as Nnq2
Nnq2  q1   ck    vss  vss  nmos_slvt l=20n nfin=1  $ ck tap load; slvt conducts early in a cut phase at no extra ck load
Nnq3  q1   c2    vss  vss  nmos_rvt l=20n nfin=1   $ finishes a fall that a cut ck phase started

* counter clock
Npc   c2   q     vdd  vdd  pmos_rvt l=20n nfin=3   $ 20 fins of flop clock gates
Nnc   c2   q     vss  vss  nmos_rvt l=20n nfin=3   $ as the pmos

* ────────────────────────────────────────────────────────────────────────────
*  Counter, five TSPC stages on c2
* ────────────────────────────────────────────────────────────────────────────
* Stage 0 loads NOT(fdiv & G), with G = o2 & sel9b | (o4 | o1) & (divsel0 |
* divsel1). Stages 1 to 4 shift and invert. The loop closes in 7, 8 or 9
* states, and every other state runs into it, so a lost count cannot leave
* the counter in a wrong loop. Np0c sits next to a0 because with the clock
* device at vdd the pull-up network shared its charge with a0 when fdiv fell
* in a high c2 phase. At ff a0 then rose to 0.35 V, b0 leaked away in the
* 4.5 GHz mode, and the counter divided by 16 instead of 18.
Np0c  a0   c2    a0p  vdd  pmos_rvt l=20n nfin=1   $ minimum, as every counter device
Np0n  a0p  fdiv  vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0x  a0x  o2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0y  a0x  sel9b vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0u  a0y  o4    a0x  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0v  a0p  o1    a0y  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0w  a0z  divsel0 a0x vdd pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0z  a0p  divsel1 a0z vdd pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0n  a0   fdiv  a0s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0x  a0s  o2    a0t  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0y  a0t  sel9b vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0u  a0s  o4    a0u  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0v  a0s  o1    a0u  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0w  a0u  divsel0 vss vss nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0z  a0u  divsel1 vss vss nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0b  b0   c2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0b  b0   a0    b0s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0f  b0s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np0q  o0   b0    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0q  o0   b0    o0s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn0g  o0s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate

Np1a  a1p  o0    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np1c  a1   c2    a1p  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn1a  a1   o0    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np1b  b1   c2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn1b  b1   a1    b1s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn1f  b1s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np1q  o1   b1    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn1q  o1   b1    o1s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn1g  o1s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate

Np2a  a2p  o1    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np2c  a2   c2    a2p  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn2a  a2   o1    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np2b  b2   c2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn2b  b2   a2    b2s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn2f  b2s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np2q  o2   b2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn2q  o2   b2    o2s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn2g  o2s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate

Np3a  a3p  o2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np3c  a3   c2    a3p  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn3a  a3   o2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np3b  b3   c2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn3b  b3   a3    b3s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn3f  b3s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np3q  o3   b3    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn3q  o3   b3    o3s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn3g  o3s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate

Np4a  a4p  o3    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np4c  a4   c2    a4p  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn4a  a4   o3    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np4b  b4   c2    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn4b  b4   a4    b4s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn4f  b4s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Np4q  o4   b4    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn4q  o4   b4    o4s  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate
Nn4g  o4s  c2    vss  vss  nmos_rvt l=20n nfin=1   $ minimum, c2 domain runs at half rate

* restart state o4..o0 = 1 1 0 0 1
* The outputs float while c2 is low, so single devices set them without a fight.
Nrh0  o0   holdb vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum, no contention while parked
Nrh1  o1   hold  vss  vss  nmos_rvt l=20n nfin=1   $ as above
Nrh2  o2   hold  vss  vss  nmos_rvt l=20n nfin=1   $ as above
Nrh3  o3   holdb vdd  vdd  pmos_rvt l=20n nfin=1   $ as above
Nrh4  o4   holdb vdd  vdd  pmos_rvt l=20n nfin=1   $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Inverters and outputs
* ────────────────────────────────────────────────────────────────────────────
Nphb  holdb hold vdd  vdd  pmos_rvt l=20n nfin=1   $ static, minimum
Nnhb  holdb hold vss  vss  nmos_rvt l=20n nfin=1   $ static, minimum
Nps9  sel9b divsel1 vdd vdd pmos_rvt l=20n nfin=1  $ static, minimum
Nns9  sel9b divsel1 vss vss nmos_rvt l=20n nfin=1  $ static, minimum
Npfd  fdiv o3    vdd  vdd  pmos_rvt l=20n nfin=2   $ drives the port load
Nnfd  fdiv o3    vss  vss  nmos_rvt l=20n nfin=2   $ as the pmos

* tc = q & NOR(o1, o2, o4). The decode settles a whole c2 cycle ahead, so
* tc rises one NAND and one inverter after q and misses the c2 load.
Npd1  d1   o1    vdd  vdd  pmos_rvt l=20n nfin=1   $ static decode, minimum
Npd2  d2   o2    d1   vdd  pmos_rvt l=20n nfin=1   $ as above
Npd3  dec  o4    d2   vdd  pmos_rvt l=20n nfin=1   $ as above
Nnd1  dec  o1    vss  vss  nmos_rvt l=20n nfin=1   $ as above
Nnd2  dec  o2    vss  vss  nmos_rvt l=20n nfin=1   $ as above
Nnd3  dec  o4    vss  vss  nmos_rvt l=20n nfin=1   $ as above
Nptq  tcb  q     vdd  vdd  pmos_rvt l=20n nfin=1   $ tc's fall is not timed
Nptd  tcb  dec   vdd  vdd  pmos_rvt l=20n nfin=1   $ as above
Nntq  tcb  q     tcs  vss  nmos_rvt l=20n nfin=2   $ tc's rise, kept light on q
Nntd  tcs  dec   vss  vss  nmos_rvt l=20n nfin=2   $ as above
Nptc  tc   tcb   vdd  vdd  pmos_rvt l=20n nfin=3   $ settles tc 0.1 UI before A falls at ss
Nntc  tc   tcb   vss  vss  nmos_rvt l=20n nfin=2   $ fall not timed

* ────────────────────────────────────────────────────────────────────────────
*  Local wiring
* ────────────────────────────────────────────────────────────────────────────
Cwpa  pa   vss  {wire*0.15f}
Cwpb  pb   vss  {wire*0.15f}
Cwq   q    vss  {wire*0.15f}
Cwc2  c2   vss  {wire*0.15f}
Cwa0  a0   vss  {wire*0.15f}
Cwb0  b0   vss  {wire*0.15f}
Cwo0  o0   vss  {wire*0.15f}
Cwa1  a1   vss  {wire*0.15f}
Cwb1  b1   vss  {wire*0.15f}
Cwo1  o1   vss  {wire*0.15f}
Cwa2  a2   vss  {wire*0.15f}
Cwb2  b2   vss  {wire*0.15f}
Cwo2  o2   vss  {wire*0.15f}
Cwa3  a3   vss  {wire*0.15f}
Cwb3  b3   vss  {wire*0.15f}
Cwo3  o3   vss  {wire*0.15f}
Cwa4  a4   vss  {wire*0.15f}
Cwb4  b4   vss  {wire*0.15f}
Cwo4  o4   vss  {wire*0.15f}
Cwhb  holdb vss {wire*0.15f}
Cws9  sel9b vss {wire*0.15f}
Cwdc  dec  vss  {wire*0.15f}
Cwtb  tcb  vss  {wire*0.15f}
.ends txc_div
