* ════════════════════════════════════════════════════════════════════════════
*  txc_window.sp          injection window and reference gate
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_window tc tap_open tap_close ref inj_en hold w j vbn vbp vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  Arm while tc is high, open on the rising tap_open edge
* ────────────────────────────────────────────────────────────────────────────
* tc rises while tap_open is still high in the cycle before the window, so
* the arm is delayed by the long nmos stack until that tap has fallen.
Nab  tcb       tc        vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nac  tcb       inj_en    vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nad  tcb       tc        a1        vss       nmos_rvt l=40n nfin=1             $ long, delays the arm past the earlier tap_open pulse
Nae  a1        inj_en    vss       vss       nmos_rvt l=40n nfin=1             $ as above
Nra  ready     tcb       vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nrb  ready     tcb       vss       vss       nmos_rvt l=20n nfin=1             $ minimum

* sn is precharged while tc is low and floats high for about 0.4 UI before the
* open. tap_open sits at the top of the stack so that s1 is already low.
Nsa  sn        ready     vdd       vdd       pmos_rvt l=20n nfin=1             $ precharge
Nsb  sn        tap_open  s1        vss       nmos_lvt l=20n nfin=5             $ lvt, the open edge starts low on the slow tap edge
Nsc  s1        ready     vss       vss       nmos_lvt l=20n nfin=4             $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Window latch
* ────────────────────────────────────────────────────────────────────────────
Nwa  wq        sn        vdd       vdd       pmos_rvt l=20n nfin=2             $ open path, wider
Nwb  wq        wqb       vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nwc  wq        sn        w1        vss       nmos_rvt l=20n nfin=1             $ minimum
Nwd  w1        wqb       vss       vss       nmos_rvt l=20n nfin=1             $ minimum
Nwe  wqb       wq        vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nwf  wqb       cln       vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Nwg  wqb       wq        w2        vss       nmos_rvt l=20n nfin=1             $ minimum
Nwh  w2        cln       w3        vss       nmos_rvt l=20n nfin=1             $ minimum
Nwi  w3        inj_en    vss       vss       nmos_rvt l=20n nfin=1             $ minimum
Nwj  wqb       inj_en    vdd       vdd       pmos_rvt l=20n nfin=1             $ inj_en low clears the window, also at power-up

* w is taken one gate after wq so that j falls first
Nwp  w         wqb       vdd       vdd       pmos_rvt l=20n nfin=2             $ drives the injection stage w gates
Nwn  w         wqb       vss       vss       nmos_rvt l=20n nfin=2             $ drives the injection stage w gates

* ────────────────────────────────────────────────────────────────────────────
*  Pending latch, j low from open until ref rises
* ────────────────────────────────────────────────────────────────────────────
* ref overrides the set, so an edge that arrives while sn is still low is
* taken at once rather than at the end of the open pulse.
Npa  p1        ref       vdd       vdd       pmos_rvt l=20n nfin=3             $ open path, two in series
Npb  pend      sn        p1        vdd       pmos_rvt l=20n nfin=3             $ as above
Npc  pend      j         p1        vdd       pmos_rvt l=20n nfin=2             $ as above
Npd  pend      ref       vss       vss       nmos_rvt l=20n nfin=2             $ clears pend fast on ref
Npe  pend      sn        p2        vss       nmos_rvt l=20n nfin=1             $ keeps pend low once j is high
Npf  p2        j         vss       vss       nmos_rvt l=20n nfin=1             $ as above

* j also returns high when the window closes, unless hold is high
Nja  j         pend      vdd       vdd       pmos_rvt l=20n nfin=6             $ the injected edge, sized for the j load
Njb  j3        wq        vdd       vdd       pmos_rvt l=20n nfin=3             $ close path, two in series so w falls first
Njc  j         hold      j3        vdd       pmos_rvt l=20n nfin=3             $ as above
Njd  j         pend      j4        vss       nmos_lvt l=20n nfin=6             $ lvt, the j net carries about 26 fins of gate
Nje  j4        wq        vss       vss       nmos_lvt l=20n nfin=6             $ as above
Njf  j4        hold      vss       vss       nmos_rvt l=20n nfin=2             $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Close, about 0.4 UI after the rising tap_close edge
* ────────────────────────────────────────────────────────────────────────────
* Only the edges that time the close are starved. The chain is gated by w, so
* it runs once per window and rests otherwise.
Nca  n1        tap_close vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum, tap load
Ncb  n1        w         vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Ncc  n1        tap_close c1        vss       nmos_rvt l=20n nfin=1             $ minimum, tap load
Ncd  c1        w         c2        vss       nmos_rvt l=20n nfin=1             $ minimum
Nce  c2        vbn       vss       vss       nmos_rvt l=40n nfin=1             $ starved, sets a third of the close delay
Ncf  c3        vbp       vdd       vdd       pmos_rvt l=40n nfin=2             $ starved, as above
Ncg  n2        n1        c3        vdd       pmos_rvt l=20n nfin=1             $ minimum
Nch  n2        n1        vss       vss       nmos_rvt l=20n nfin=1             $ minimum
Nci  cln       n2        vdd       vdd       pmos_rvt l=20n nfin=1             $ minimum
Ncj  cln       n2        c4        vss       nmos_rvt l=20n nfin=1             $ minimum
Nck  c4        vbn       vss       vss       nmos_rvt l=40n nfin=1             $ starved, as above

* local wiring
Ctcb   tcb       vss  {wire*0.15f}
Ca1    a1        vss  {wire*0.15f}
Crd    ready     vss  {wire*0.15f}
Csn    sn        vss  {wire*0.15f}
Cs1    s1        vss  {wire*0.15f}
Cwq    wq        vss  {wire*0.15f}
Cwqb   wqb       vss  {wire*0.15f}
Cw1    w1        vss  {wire*0.15f}
Cw2    w2        vss  {wire*0.15f}
Cw3    w3        vss  {wire*0.15f}
Cpd    pend      vss  {wire*0.15f}
Cp1    p1        vss  {wire*0.15f}
Cp2    p2        vss  {wire*0.15f}
Cj3    j3        vss  {wire*0.15f}
Cj4    j4        vss  {wire*0.15f}
Cn1    n1        vss  {wire*0.15f}
Cn2    n2        vss  {wire*0.15f}
Ccl    cln       vss  {wire*0.15f}
Cc1    c1        vss  {wire*0.15f}
Cc2    c2        vss  {wire*0.15f}
Cc3    c3        vss  {wire*0.15f}
Cc4    c4        vss  {wire*0.15f}
.ends txc_window
