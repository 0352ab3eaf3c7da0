* ════════════════════════════════════════════════════════════════════════════
*  txc_bbpd.sp            bang-bang detector sampling A on j
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_bbpd a j timely rst q noedge vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  Sense amplifier, clocked by j
* ────────────────────────────────────────────────────────────────────────────
Ntl   t      j    vss  vss  nmos_rvt l=20n nfin=4     $ tail, wide so that j alone times the decision
Nia   d1     a    t    vss  nmos_rvt l=20n nfin=2     $ one unit of the injection stage a array, 2 fins on the tap
Nir   d2     vdd  t    vss  nmos_rvt l=40n nfin=1     $ threshold side, weaker than the a side at full swing
Nx1   o1     o2   d1   vss  nmos_rvt l=20n nfin=2     $ regeneration
Nx2   o2     o1   d2   vss  nmos_rvt l=20n nfin=2     $ regeneration
Npx1  o1     o2   vdd  vdd  pmos_rvt l=20n nfin=1     $ regeneration, restores the high side
Npx2  o2     o1   vdd  vdd  pmos_rvt l=20n nfin=1     $ regeneration, restores the high side
Npr1  o1     j    vdd  vdd  pmos_rvt l=20n nfin=1     $ precharge while j is low
Npr2  o2     j    vdd  vdd  pmos_rvt l=20n nfin=1     $ precharge while j is low

* Ctrim sets the timing threshold theta so that it cancels the injection
* stage skew d_J - d_A. Retrim it with benches/bbpd/bbpd.sp if either changes.
Ctrim o2     vss  {cscale*0.33f}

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
*  noedge, single-phase flip-flop sampling timely on the rising j
* ────────────────────────────────────────────────────────────────────────────
Npw1  e1     timely vdd  vdd  pmos_rvt l=20n nfin=2     $ timely falls shortly before j rises
Npw2  ex     j    e1   vdd  pmos_rvt l=20n nfin=2     $ as above
Nw1   ex     timely vss  vss  nmos_rvt l=20n nfin=1     $ minimum
Nrx   ex     rst  vss  vss  nmos_rvt l=20n nfin=1     $ reset, clears noedge through ey while j is high
Npy1  ey     j    vdd  vdd  pmos_rvt l=20n nfin=1     $ minimum
Npy2  ey     ex   vdd  vdd  pmos_rvt l=20n nfin=1     $ makes ey static while j is high, so that a reset holds
Ny1   ey     ex   e2   vss  nmos_rvt l=20n nfin=1     $ minimum
Ny2   e2     j    vss  vss  nmos_rvt l=20n nfin=1     $ minimum
Npn1  noedge ey   vdd  vdd  pmos_rvt l=20n nfin=1     $ minimum
Nn1   noedge j    e4   vss  nmos_rvt l=20n nfin=1     $ minimum
Nn2   e4     ey   vss  vss  nmos_rvt l=20n nfin=1     $ minimum
Nn3   noedge rst  vss  vss  nmos_rvt l=20n nfin=1     $ reset while j is low

* local wiring
Ct    t      vss  {wire*0.15f}
Cd1   d1     vss  {wire*0.15f}
Cd2   d2     vss  {wire*0.15f}
Co1   o1     vss  {wire*0.15f}
Co2   o2     vss  {wire*0.15f}
Cqb   qb     vss  {wire*0.15f}
Ce1   e1     vss  {wire*0.15f}
Cex   ex     vss  {wire*0.15f}
Cey   ey     vss  {wire*0.15f}
Ce2   e2     vss  {wire*0.15f}
Ce4   e4     vss  {wire*0.15f}
.ends txc_bbpd
