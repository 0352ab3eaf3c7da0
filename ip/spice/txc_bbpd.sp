* ════════════════════════════════════════════════════════════════════════════
*  txc_bbpd.sp            bang-bang detector sampling A against mid-rail on j
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_bbpd a j timely rst q noedge vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  Sense amplifier, clocked by j
* ────────────────────────────────────────────────────────────────────────────
* The decision compares A with mid-rail at the rising j. A threshold set by
* a device ratio moves with the threshold voltages against vdd/2, about 8 ps
* of A between ss and ff; a ratio of ideal resistors does not move.
Ntl   t      j    vss  vss  nmos_lvt l=20n nfin=8     $ tail, lvt and wide so that the decision follows j closely
Nia   d1     a    t    vss  nmos_slvt l=20n nfin=2 m=4 $ A side, slvt for overdrive at mid-rail, a unit array so its offset is 5 mV
Nir   d2     vm   t    vss  nmos_slvt l=20n nfin=2 m=4 $ mid-rail side, as the A side
Nx1   o1     o2   d1   vss  nmos_rvt l=20n nfin=2     $ regeneration
Nx2   o2     o1   d2   vss  nmos_rvt l=20n nfin=2     $ regeneration
Npx1  o1     o2   vdd  vdd  pmos_rvt l=20n nfin=1     $ regeneration, restores the high side
Npx2  o2     o1   vdd  vdd  pmos_rvt l=20n nfin=1     $ regeneration, restores the high side
Npr1  o1     j    vdd  vdd  pmos_rvt l=20n nfin=1     $ precharge while j is low
Npr2  o2     j    vdd  vdd  pmos_rvt l=20n nfin=1     $ precharge while j is low

* mid-rail from two equal ideal resistors, held against the kickback
Rmt   vdd    vm   {rscale*52k}                        $ 7 uA through the pair; 0.48 of vdd, so that the loop settles with the stage's
Rmb   vm     vss  {rscale*48k}                        $ skew from j and a near zero at every corner (loop bench)
Cvm   vm     vss  {cscale*4f}                         $ kickback of a few fC moves vm by under 1 mV

* reset
Nrs   o2     rst  vss  vss  nmos_rvt l=20n nfin=2     $ forces the late decision (q = 0) over the 1-fin pull-ups

* ────────────────────────────────────────────────────────────────────────────
*  Output latch
* ────────────────────────────────────────────────────────────────────────────
Nps1  q      o1   vdd  vdd  pmos_rvt l=20n nfin=2     $ set, overrides the long keeper nmos
Nps2  qb     o2   vdd  vdd  pmos_rvt l=20n nfin=2     $ reset, as the set device
Npk1  q      qb   vdd  vdd  pmos_rvt l=20n nfin=1     $ keeper
Nk1   q      qb   vss  vss  nmos_rvt l=40n nfin=1     $ keeper, long so that the set device wins
Npk2  qb     q    vdd  vdd  pmos_rvt l=20n nfin=1     $ keeper
Nk2   qb     q    vss  vss  nmos_rvt l=40n nfin=1     $ keeper, as above

* ────────────────────────────────────────────────────────────────────────────
*  noedge, flag set by the time-out, cleared at the next open
* ────────────────────────────────────────────────────────────────────────────
* timely falls only when the time-out fires, before j rises, and it recovers
* about 50 ps after j rises. A flop on the rising j would race that recovery,
* so the flag is a static latch set while timely is low and cleared while j
* is low with timely high. It then holds from before the decision until the
* next window opens.
Npj   jb     j      vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum
Nj1   jb     j      vss  vss  nmos_rvt l=20n nfin=1   $ minimum
Npst  fl     timely vdd  vdd  pmos_rvt l=20n nfin=2   $ set, overrides the long keeper nmos
Nc1   fl     jb     c2   vss  nmos_rvt l=20n nfin=2   $ clear as the window opens
Nc2   c2     timely vss  vss  nmos_rvt l=20n nfin=2   $ off while the time-out sets the flag
Nrx   fl     rst    vss  vss  nmos_rvt l=20n nfin=2   $ reset, over the keeper pmos
Npf   flb    fl     vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum
Nf1   flb    fl     vss  vss  nmos_rvt l=20n nfin=1   $ minimum
Npk3  fl     flb    vdd  vdd  pmos_rvt l=40n nfin=1   $ keeper, long so that clear and reset win
Nk3   fl     flb    vss  vss  nmos_rvt l=40n nfin=1   $ keeper, long so that the set device wins
Npn1  noedge flb    vdd  vdd  pmos_rvt l=20n nfin=1   $ minimum
Nn1   noedge flb    vss  vss  nmos_rvt l=20n nfin=1   $ minimum

* local wiring
Ct    t      vss  {wire*0.15f}
Cd1   d1     vss  {wire*0.15f}
Cd2   d2     vss  {wire*0.15f}
Co1   o1     vss  {wire*0.15f}
Co2   o2     vss  {wire*0.15f}
Cqb   qb     vss  {wire*0.15f}
Cjb   jb     vss  {wire*0.15f}
Cfl   fl     vss  {wire*0.15f}
Cc2   c2     vss  {wire*0.15f}
Cflb  flb    vss  {wire*0.15f}
.ends txc_bbpd
