* ════════════════════════════════════════════════════════════════════════════
*  txc_bbpd.sp            injected edge against a replica of the A path
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_bbpd a out j timely rst b6 b5 b4 b3 b2 b1 b0 q noedge vbn vbp vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  Replica of the injection stage's A path
* ────────────────────────────────────────────────────────────────────────────
* rep falls where out would have fallen from A with no injection: the
* injection stage with w low and j high, its starving, the bank of p0 at the
* band's code, stage 1 with its own bank, and every other load of p0. The
* decision then compares two outputs of one stage, so the stage's own delays
* from j and from A drop out. Every size copies txc_injstage, txc_capbank,
* txc_stage or the load it stands for.
Nrps  rxp    vbp    vdd   vdd  pmos_rvt l=40n nfin=2 m=400
Nrns  rxn    vbn    vss   vss  nmos_rvt l=40n nfin=2 m=320
Nrpa  rep    a      ry    vdd  pmos_lvt l=20n nfin=2 m=20
Nrpw  ry     vss    rxp   vdd  pmos_rvt l=20n nfin=16
Nrpj  rep    vdd    rxp   vdd  pmos_rvt l=20n nfin=4
Nrna  rep    a      rx    vss  nmos_lvt l=20n nfin=2 m=32
Nrnw  rep    vss    rx    vss  nmos_rvt l=20n nfin=20
Nrnj  rx     vdd    rxn   vss  nmos_lvt l=20n nfin=16

* bank of p0
Crb6  rep    rb6    {cscale*8*2.599f}
Crb5  rep    rb5    {cscale*4*2.599f}
Crb4  rep    rb4    {cscale*2*2.599f}
Crb3  rep    rb3    {cscale*2.599f}
Crb2  rep    rb2    {cscale*1.361f}
Crb1  rep    rb1    {cscale*0.740f}
Crb0  rep    rb0    {cscale*0.416f}
Nrb6  rb6    b6     vss   vss  nmos_rvt l=20n nfin=6 m=8
Nrb5  rb5    b5     vss   vss  nmos_rvt l=20n nfin=6 m=4
Nrb4  rb4    b4     vss   vss  nmos_rvt l=20n nfin=6 m=2
Nrb3  rb3    b3     vss   vss  nmos_rvt l=20n nfin=6
Nrb2  rb2    b2     vss   vss  nmos_rvt l=20n nfin=3
Nrb1  rb1    b1     vss   vss  nmos_rvt l=20n nfin=2
Nrb0  rb0    b0     vss   vss  nmos_rvt l=20n nfin=1

* stage 1 and its bank, so that rep sees the same Miller charge as p0
Nsps  sxp    vbp    vdd   vdd  pmos_rvt l=40n nfin=2 m=100
Nspi  s1     rep    sxp   vdd  pmos_lvt l=20n nfin=4 m=8
Nsni  s1     rep    sxn   vss  nmos_lvt l=20n nfin=4 m=8
Nsns  sxn    vbn    vss   vss  nmos_rvt l=40n nfin=2 m=80
Csb6  s1     sb6    {cscale*8*2.599f}
Csb5  s1     sb5    {cscale*4*2.599f}
Csb4  s1     sb4    {cscale*2*2.599f}
Csb3  s1     sb3    {cscale*2.599f}
Csb2  s1     sb2    {cscale*1.361f}
Csb1  s1     sb1    {cscale*0.740f}
Csb0  s1     sb0    {cscale*0.416f}
Nsb6  sb6    b6     vss   vss  nmos_rvt l=20n nfin=6 m=8
Nsb5  sb5    b5     vss   vss  nmos_rvt l=20n nfin=6 m=4
Nsb4  sb4    b4     vss   vss  nmos_rvt l=20n nfin=6 m=2
Nsb3  sb3    b3     vss   vss  nmos_rvt l=20n nfin=6
Nsb2  sb2    b2     vss   vss  nmos_rvt l=20n nfin=3
Nsb1  sb1    b1     vss   vss  nmos_rvt l=20n nfin=2
Nsb0  sb0    b0     vss   vss  nmos_rvt l=20n nfin=1

* the other loads of p0: the window's w gate and the route
Nrwa  vdd    rep    vdd   vss  nmos_lvt l=20n nfin=3   $ drain and source high, as the window device that floats up behind it
Crep  rep    vss    {wire*1f}
Cs1   s1     vss    {wire*1f}

* the loads of p1 on s1: stage 2's input, the output buffer's tap and the dummy inverter
Nt2p  s2     s1     vdd   vdd  pmos_lvt l=20n nfin=4 m=8
Nt2n  s2     s1     vss   vss  nmos_lvt l=20n nfin=4 m=8
Ntbp  s3     s1     vdd   vdd  pmos_rvt l=20n nfin=4
Ntbn  s3     s1     vss   vss  nmos_rvt l=20n nfin=4
Cs2   s2     vss    {wire*1f}
Cs3   s3     vss    {wire*0.15f}

* ────────────────────────────────────────────────────────────────────────────
*  Enable, j delayed by about 0.3 UI
* ────────────────────────────────────────────────────────────────────────────
* The comparison opens once out and rep have risen after A's fall in the
* armed cycle, and closes before their next fall. Both edges follow j by a
* starved delay from the ring's bias, so the delay keeps its share of a UI.
Ndp1  e1p    vbp    vdd   vdd  pmos_rvt l=40n nfin=2 m=4   $ starved as a ring stage with a tenth of its load
Ndi1  d1     j      e1p   vdd  pmos_rvt l=20n nfin=2
Ndn1  d1     j      e1n   vss  nmos_rvt l=20n nfin=2
Nds1  e1n    vbn    vss   vss  nmos_rvt l=40n nfin=2 m=3
Ndp2  e2p    vbp    vdd   vdd  pmos_rvt l=40n nfin=2 m=4   $ as above
Ndi2  d2     d1     e2p   vdd  pmos_rvt l=20n nfin=2
Ndn2  d2     d1     e2n   vss  nmos_rvt l=20n nfin=2
Nds2  e2n    vbn    vss   vss  nmos_rvt l=40n nfin=2 m=3
Ndp3  e3p    vbp    vdd   vdd  pmos_rvt l=40n nfin=2 m=4   $ as above
Ndi3  d3     d2     e3p   vdd  pmos_rvt l=20n nfin=2
Ndn3  d3     d2     e3n   vss  nmos_rvt l=20n nfin=2
Nds3  e3n    vbn    vss   vss  nmos_rvt l=40n nfin=2 m=3
Ndp4  jd     d3     vdd   vdd  pmos_rvt l=20n nfin=2       $ sharpens the enable
Ndn4  jd     d3     vss   vss  nmos_rvt l=20n nfin=2

* ────────────────────────────────────────────────────────────────────────────
*  Gates and arbiter
* ────────────────────────────────────────────────────────────────────────────
* go and gr rise as out and rep fall inside the enable, and the cross-coupled
* NAND pair keeps the first. Both sides are the same devices on the same
* loads, so only mismatch offsets the decision.
Ngo1  go     out    go1   vdd  pmos_lvt l=20n nfin=2 m=2   $ out load, lvt so the gate follows the edge closely, arrayed for matching
Ngo2  go1    jd     vdd   vdd  pmos_rvt l=20n nfin=2 m=2
Ngo3  go     out    vss   vss  nmos_rvt l=20n nfin=2
Ngo4  go     jd     vss   vss  nmos_rvt l=20n nfin=2
Ngr1  gr     rep    gr1   vdd  pmos_lvt l=20n nfin=2 m=2   $ as the out side
Ngr2  gr1    jd     vdd   vdd  pmos_rvt l=20n nfin=2 m=2
Ngr3  gr     rep    vss   vss  nmos_rvt l=20n nfin=2
Ngr4  gr     jd     vss   vss  nmos_rvt l=20n nfin=2

Nm1   mo     go     m1    vss  nmos_rvt l=20n nfin=2 m=2   $ arrayed for matching
Nm2   m1     mr     vss   vss  nmos_rvt l=20n nfin=2 m=2
Nm3   mo     go     vdd   vdd  pmos_rvt l=20n nfin=2
Nm4   mo     mr     vdd   vdd  pmos_rvt l=20n nfin=2
Nm5   mr     gr     m2    vss  nmos_rvt l=20n nfin=2 m=2   $ as the out side
Nm6   m2     mo     vss   vss  nmos_rvt l=20n nfin=2 m=2
Nm7   mr     gr     vdd   vdd  pmos_rvt l=20n nfin=2
Nm8   mr     mo     vdd   vdd  pmos_rvt l=20n nfin=2

* ────────────────────────────────────────────────────────────────────────────
*  Output latch
* ────────────────────────────────────────────────────────────────────────────
* mr falls when rep fell first, a ring early against the reference: q high.
* mo falls when the injected edge came first: q low. Each side reaches the
* latch through its own inverter, so the arbiter's nodes carry the same load
* whatever q holds; set devices driven straight from mo and mr coupled q's
* state back into the race and gave the decision about 2 ps of hysteresis.
Nbo1  mob    mo     vdd   vdd  pmos_rvt l=20n nfin=1
Nbo2  mob    mo     vss   vss  nmos_rvt l=20n nfin=1
Nbr1  mrb    mr     vdd   vdd  pmos_rvt l=20n nfin=1
Nbr2  mrb    mr     vss   vss  nmos_rvt l=20n nfin=1
Nset  qb     mrb    vss   vss  nmos_rvt l=20n nfin=2       $ set, over the 1-fin keeper pmos
Nclr  q      mob    vss   vss  nmos_rvt l=20n nfin=2       $ reset, as the set device
Npk1  q      qb     vdd   vdd  pmos_rvt l=20n nfin=1       $ keeper
Nk1   q      qb     vss   vss  nmos_rvt l=20n nfin=1       $ keeper
Npk2  qb     q      vdd   vdd  pmos_rvt l=20n nfin=1       $ keeper
Nk2   qb     q      vss   vss  nmos_rvt l=20n nfin=1       $ keeper
Nrs   q      rst    vss   vss  nmos_rvt l=20n nfin=2       $ reset to a late decision, over the 1-fin keeper

* ────────────────────────────────────────────────────────────────────────────
*  noedge, flag set by the time-out, cleared at the next open
* ────────────────────────────────────────────────────────────────────────────
* timely falls only when the time-out fires, before j rises, and it recovers
* about 50 ps after j rises. A flop on the rising j would race that recovery,
* so the flag is a static latch set while timely is low and cleared while j
* is low with timely high. It then holds from before the decision until the
* next window opens.
Npj   jb     j      vdd   vdd  pmos_rvt l=20n nfin=1
Nj1   jb     j      vss   vss  nmos_rvt l=20n nfin=1
Npst  fl     timely vdd   vdd  pmos_rvt l=20n nfin=2       $ set, overrides the long keeper nmos
Nc1   fl     jb     c2    vss  nmos_rvt l=20n nfin=2       $ clear as the window opens
Nc2   c2     timely vss   vss  nmos_rvt l=20n nfin=2       $ off while the time-out sets the flag
Nrx   fl     rst    vss   vss  nmos_rvt l=20n nfin=2       $ reset, over the keeper pmos
Npf   flb    fl     vdd   vdd  pmos_rvt l=20n nfin=1
Nf1   flb    fl     vss   vss  nmos_rvt l=20n nfin=1
Npk3  fl     flb    vdd   vdd  pmos_rvt l=40n nfin=1       $ keeper, long so that clear and reset win
Nk3   fl     flb    vss   vss  nmos_rvt l=40n nfin=1       $ keeper, long so that the set device wins
Npn1  noedge flb    vdd   vdd  pmos_rvt l=20n nfin=1
Nn1   noedge flb    vss   vss  nmos_rvt l=20n nfin=1

* local wiring
Crxp  rxp    vss  {wire*0.15f}
Crxn  rxn    vss  {wire*0.15f}
Crx   rx     vss  {wire*0.15f}
Cry   ry     vss  {wire*0.15f}
Crb6w rb6    vss  {8*wire*0.15f}
Crb5w rb5    vss  {4*wire*0.15f}
Crb4w rb4    vss  {2*wire*0.15f}
Crb3w rb3    vss  {wire*0.15f}
Crb2w rb2    vss  {wire*0.15f}
Crb1w rb1    vss  {wire*0.15f}
Crb0w rb0    vss  {wire*0.15f}
Csxp  sxp    vss  {wire*0.15f}
Csxn  sxn    vss  {wire*0.15f}
Csb6w sb6    vss  {8*wire*0.15f}
Csb5w sb5    vss  {4*wire*0.15f}
Csb4w sb4    vss  {2*wire*0.15f}
Csb3w sb3    vss  {wire*0.15f}
Csb2w sb2    vss  {wire*0.15f}
Csb1w sb1    vss  {wire*0.15f}
Csb0w sb0    vss  {wire*0.15f}
Ce1p  e1p    vss  {wire*0.15f}
Ce1n  e1n    vss  {wire*0.15f}
Cd1   d1     vss  {wire*0.15f}
Ce2p  e2p    vss  {wire*0.15f}
Ce2n  e2n    vss  {wire*0.15f}
Cd2   d2     vss  {wire*0.15f}
Ce3p  e3p    vss  {wire*0.15f}
Ce3n  e3n    vss  {wire*0.15f}
Cd3   d3     vss  {wire*0.15f}
Cjd   jd     vss  {wire*0.15f}
Cgo   go     vss  {wire*0.15f}
Cgo1  go1    vss  {wire*0.15f}
Cgr   gr     vss  {wire*0.15f}
Cgr1  gr1    vss  {wire*0.15f}
Cmo   mo     vss  {wire*0.15f}
Cmr   mr     vss  {wire*0.15f}
Cm1   m1     vss  {wire*0.15f}
Cm2   m2     vss  {wire*0.15f}
Cqb   qb     vss  {wire*0.15f}
Cmob  mob    vss  {wire*0.15f}
Cmrb  mrb    vss  {wire*0.15f}
Cjb   jb     vss  {wire*0.15f}
Cfl   fl     vss  {wire*0.15f}
Cc2   c2     vss  {wire*0.15f}
Cflb  flb    vss  {wire*0.15f}
.ends txc_bbpd
