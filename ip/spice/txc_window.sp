* ════════════════════════════════════════════════════════════════════════════
*  txc_window.sp          injection window and reference gate
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_window tc out a p2 ref inj_en hold w j timely vbn vbp vdd vss

* ────────────────────────────────────────────────────────────────────────────
*  Tap buffers
* ────────────────────────────────────────────────────────────────────────────
* The window's devices on a and p2 read them through buffers, so each tap
* carries one inverter input in every cycle and the armed cycle moves the
* ring's edges less. The open device alone stays on a, because the buffer's
* delay let a ring 1 % slow arrive before the close had armed at ss.
Nba  ab     a      vdd    vdd  pmos_lvt l=20n nfin=2   $ a tap, the only load of the window on a, lvt so the open follows a closely
Nbb  ab     a      vss    vss  nmos_lvt l=20n nfin=2   $ as the pmos
Nbc  ad     ab     vdd    vdd  pmos_lvt l=20n nfin=4   $ drives 11 fins of window gates in a few ps
Nbd  ad     ab     vss    vss  nmos_lvt l=20n nfin=4   $ as the pmos
Nbe  p2b    p2     vdd    vdd  pmos_rvt l=20n nfin=1   $ p2 tap, minimum
Nbf  p2b    p2     vss    vss  nmos_rvt l=20n nfin=1   $ as the pmos
Nbg  p2d    p2b    vdd    vdd  pmos_rvt l=20n nfin=2   $ drives the arm stack's 4 fins
Nbh  p2d    p2b    vss    vss  nmos_rvt l=20n nfin=2   $ as the pmos

* ────────────────────────────────────────────────────────────────────────────
*  Arm, once for each rising tc
* ────────────────────────────────────────────────────────────────────────────
Nta  tcb    tc     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntb  tcb    inj_en vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntc  tcb    tc     t1     vss  nmos_rvt l=20n nfin=2   $ minimum for two in series
Ntd  t1     inj_en vss    vss  nmos_rvt l=20n nfin=2   $ as above

* used is set by the open and cleared while tc is low
Nua  u1     tcb    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nub  used   jo     u1     vdd  pmos_rvt l=20n nfin=1   $ next to used, so that arming shares no charge into it
Nuc  used   tcb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum

* armed while p2 is low ahead of the window's a fall
Nxa  x1     tcb    vdd    vdd  pmos_rvt l=20n nfin=3   $ three in series
Nxb  x2     used   x1     vdd  pmos_rvt l=20n nfin=3   $ as above
Nxc  arm    p2d     x2     vdd  pmos_rvt l=20n nfin=3   $ as above, tap load
Nxd  arm    tcb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nxe  arm    used   vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nxf  arm    p2d     vss    vss  nmos_rvt l=20n nfin=1   $ minimum, tap load
Nya  armb   arm    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nyb  armb   arm    vss    vss  nmos_rvt l=20n nfin=2   $ drives the two open stacks

* ────────────────────────────────────────────────────────────────────────────
*  Open as a falls
* ────────────────────────────────────────────────────────────────────────────
* armb is settled before a falls, so a alone times the open, one gate
* ahead of j.
Noa  o1     a       vdd    vdd  pmos_lvt l=20n nfin=6   $ a load, lvt so that j falls soon after a, wide for the third device; straight from a, since the buffer delayed the open past the -1 % step's late ring at ss
Nob  o2     armb   o1     vdd  pmos_lvt l=20n nfin=6   $ as above
Noc  op     jx     o2     vdd  pmos_lvt l=20n nfin=6   $ lets go two gates after the open, so that an early reference does not fight it
Nka  op     jo     vdd    vdd  pmos_rvt l=40n nfin=1   $ keeper, weaker than the open and the close
Nkb  op     jo     vss    vss  nmos_rvt l=40n nfin=1   $ as above
Nqa  jo     op     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nqb  jo     op     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nqc  jo     inj_en vdd    vdd  pmos_rvt l=20n nfin=2   $ inj_en low closes the window, also at power-up
Nza  jx     jo     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nzb  jx     jo     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nja  j      op     vdd    vdd  pmos_rvt l=20n nfin=6   $ the injected edge, about 26 fins on j
Njb  j      op     vss    vss  nmos_lvt l=20n nfin=6   $ as above, lvt so that j falls before w rises

* ────────────────────────────────────────────────────────────────────────────
*  Close on the rising reference edge
* ────────────────────────────────────────────────────────────────────────────
* ra is charged from op itself while ref is low, so it arms as the window
* opens. A reference that is already high at the open, or a falling edge,
* never closes the window. The series device Nrh, off while defer is high,
* adds no gate delay to the arming, which a late ring at ss needs.
Nrh  rh     defer  op     vdd  pmos_rvt l=20n nfin=4   $ wider than Nrb, so the arming slows little
Nrb  ra     ref    rh     vdd  pmos_rvt l=20n nfin=3   $ three fins through Nrh arm ra as fast as two straight from op did, which the -1 % step at ss needs
Nrc  ra     jo     vss    vss  nmos_rvt l=20n nfin=1   $ disarm once closed
Nrd  op     ref    c1     vss  nmos_lvt l=20n nfin=4   $ close, lvt to follow the reference closely
Nre  c1     ra     vss    vss  nmos_lvt l=20n nfin=4   $ as above
Nrf  op     late   vss    vss  nmos_lvt l=20n nfin=6   $ close on the time-out, two gates after fire rises, lvt and wide against the twelve j-driver fins on op, so that j follows the flag within a few gates

* ────────────────────────────────────────────────────────────────────────────
*  W, set as the window opens, cleared as a rises
* ────────────────────────────────────────────────────────────────────────────
* w is set from the open while j is low, or from out once it has risen if
* the reference closed the window first. wen is set beside op and floats
* high until a rises, so that a reference taken before out has risen is
* still injected as w rises.
Nea  e1     ad      vdd    vdd  pmos_rvt l=20n nfin=2   $ a load, as the open
Neb  wen    armb   e1     vdd  pmos_rvt l=20n nfin=2   $ as above
Nec  wen    ad      vss    vss  nmos_rvt l=20n nfin=1   $ a load, minimum
Ned  wen    fire   vss    vss  nmos_rvt l=20n nfin=1   $ the time-out ends w for this window, so a stopped ring restarts
Neg  wen    restart vss   vss  nmos_rvt l=20n nfin=2   $ holds w off in a restarted window, over the two-fin pull-up while armed
Nwa  wb     out    w1     vss  nmos_lvt l=20n nfin=3   $ out load, lvt so that w follows out closely
Nwb  w1     wen    vss    vss  nmos_lvt l=20n nfin=3   $ as above
Nwf  wb     op     w1     vss  nmos_lvt l=20n nfin=3   $ sets w as the window opens, while j low holds out rising
Nwc  wb     wen    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nwd  wb     timely vdd    vdd  pmos_rvt l=20n nfin=1   $ closes w when a never rises
Nwe  wb     inj_en vdd    vdd  pmos_rvt l=20n nfin=1   $ inj_en low clears w

* a in the w driver closes w within a gate of a rising
Nwp  w2     ad      vdd    vdd  pmos_lvt l=20n nfin=6   $ a load, lvt so that w rises soon after out
Nwq  w      wb     w2     vdd  pmos_lvt l=20n nfin=10  $ drives about 40 fins of w gates
Nwn  w      wb     vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nwo  w      ad      vss    vss  nmos_rvt l=20n nfin=1   $ a load, minimum

* ────────────────────────────────────────────────────────────────────────────
*  Time-out, starved from the ring bias
* ────────────────────────────────────────────────────────────────────────────
* The ring and the divider stand still while j waits, so the time-out is a
* starved discharge of tm. It starts as a rises in an open window, or, three
* times slower, as j rises while w is still high, which frees a ring that
* stopped with w high. The load on tm is gate capacitance, since a designed
* capacitor would add cscale to the rscale of the bias current and spread
* the time-out in UI over the corners. It is large against tm's own wire
* and against the wire on m2 and m3, whose charge tm shares as a rises, so
* that the wire load moves the time-out little.
Nma  m1     op     vdd    vdd  pmos_rvt l=20n nfin=1   $ recharge once closed
Nmb  tm     w      m1     vdd  pmos_rvt l=20n nfin=1   $ as above
Nmc  tm     ad      m2     vss  nmos_rvt l=20n nfin=1   $ a load, minimum
Nmd  m2     opn    m3     vss  nmos_rvt l=20n nfin=2   $ two fins, so that the switch does not limit the starved current at ss
Nme  m3     vbn    vss    vss  nmos_rvt l=40n nfin=2 m=3   $ starved, a quarter of the bias diode, sets the time-out against Nmj
Nmf  tm     w      m4     vss  nmos_rvt l=20n nfin=1   $ minimum
Nmg  m4     j      m5     vss  nmos_rvt l=20n nfin=1   $ minimum
Nmh  m5     vbn    m6     vss  nmos_rvt l=40n nfin=2 m=3   $ starved, two in series, each as Nme
Nmi  m6     vbn    vss    vss  nmos_rvt l=40n nfin=2 m=3   $ as above
Nmj  vss    tm     vss    vss  nmos_rvt l=40n nfin=4 m=5   $ gate load of about 2 fF, not a designed capacitor, so the time-out follows the ring current and not cscale
* Once the time-out starts to fire, late pulls tm down while the window is
* open, so fire, timely and late switch within a few gates of each other
* and a reference just before the time-out is not flagged as missing.
Nmk  tm     late   m7     vss  nmos_rvt l=20n nfin=2   $ regenerative, two fins against the larger load on tm
Nml  m7     op     vss    vss  nmos_rvt l=20n nfin=2   $ as Nmk, released as the window closes, so tm recharges

* hold keeps j low until the reference edge
Nfa  f1     hold   vdd    vdd  pmos_rvt l=20n nfin=4   $ in series with Nfb, as wide
Nfb  fire   tm     f1     vdd  pmos_rvt l=20n nfin=4   $ wide, so that fire follows tm's slow fall closely and drives the wide timely gate
Nfc  fire   tm     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nfd  fire   hold   vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nga  g1     fire   vdd    vdd  pmos_rvt l=20n nfin=5   $ timely carries 1 fF of route for each unit of wire
Ngc  timely restart g1    vdd  pmos_rvt l=20n nfin=5   $ as Nga; timely is low through a restarted window
Ngb  timely fire   vss    vss  nmos_rvt l=20n nfin=5   $ as Nga
Ngd  timely restart vss   vss  nmos_rvt l=20n nfin=1   $ minimum, timely is already low when restart rises

* The time-out closes the window from late, one gate after timely falls, so
* that timely is low for two gate delays before j rises and the detector's
* noedge flop can take it. late comes from fire and not from timely, which
* stays low while a restarted window waits.
Ngf  lateb  fire   vdd    vdd  pmos_rvt l=20n nfin=2   $ sized so that the time-out is as it was through timely's route
Ngg  lateb  fire   vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nha  late   lateb  vdd    vdd  pmos_rvt l=20n nfin=3   $ drives the close and the regenerative device, three fins against op's arming device, so the time-out stays as it was
Nhb  late   lateb  vss    vss  nmos_rvt l=20n nfin=2   $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Restart after a time-out
* ────────────────────────────────────────────────────────────────────────────
* A time-out leaves the ring its length late, so the next reference edge
* comes before or near the next open and cannot be taken. The time-out sets
* restart, and the next window then opens with w held low and its close
* deferred until a has risen, so j waits with the ring standing for the
* first rising reference edge after a, one reference period later. That
* close clears restart. inj_en low clears it at any time.
Nsa  rs     rsb    vdd    vdd  pmos_rvt l=40n nfin=1   $ keeper, long so that set and clear win
Nsb  rs     rsb    vss    vss  nmos_rvt l=40n nfin=1   $ as above
Nsc  rsb    rs     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum, regenerates within the clear
Nsd  rsb    rs     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nse  rs     lateb  vdd    vdd  pmos_rvt l=20n nfin=1   $ set as the time-out fires
Nsf  rs     ref    s1     vss  nmos_lvt l=20n nfin=2   $ clear while the reference closes the window, lvt and two fins for the short overlap of ref and ra, which at ff one fin here did not clear
Nsg  s1     ra     vss    vss  nmos_lvt l=20n nfin=1   $ as above, ra is armed only in a window the reference can close; one fin, since ra's load sets how fast the close arms
Nsh  rsb    inj_en vdd    vdd  pmos_rvt l=20n nfin=3   $ inj_en low clears, over Nsd
Nsi  restart rsb   vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nsj  restart rsb   vss    vss  nmos_rvt l=40n nfin=1   $ slow fall into about 12 fins, so timely stays low until j has risen

* defer holds the close off while restart is set, from the arm (p2 low)
* until a and p2 are both high, when the ring stands in the restarted window
Nda  defer  rsb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Ndb  defer  ad     d1     vss  nmos_rvt l=20n nfin=1   $ a load, minimum
Ndc  d1     p2d    vss    vss  nmos_rvt l=20n nfin=1   $ tap load, minimum
Ndd  d2     rsb    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nde  defer  ad     d2     vdd  pmos_rvt l=20n nfin=1   $ a load, minimum
Ndf  defer  p2d    d2     vdd  pmos_rvt l=20n nfin=1   $ tap load, minimum

* The restarted window must outwait a reference period less the time-out
* before its own time-out starts. ts charges from a's rise by a sixteenth of
* one bias unit, 1/96 of the time-out's current, into a load like tm's, and
* tsb then lets opn start the usual time-out, 6.2 ns after a's rise at tt.
Nva  vd     vd     vdd    vdd  pmos_rvt l=40n nfin=2 m=8   $ mirror input, sixteen units
Nvb  vd     restart v1    vss  nmos_rvt l=20n nfin=1   $ runs only while restart is set
Nvc  v1     vbn    vss    vss  nmos_rvt l=40n nfin=1   $ one bias unit, a sixth of Nme
Nve  v2     vd     vdd    vdd  pmos_rvt l=40n nfin=1   $ one unit of sixteen
Nvf  ts     defer  v2     vdd  pmos_rvt l=20n nfin=1   $ from a's rise in the restarted window
Nvg  ts     defer  vss    vss  nmos_rvt l=20n nfin=2   $ reset until a has risen, over the feedback device
Nvh  vdd    ts     vdd    vdd  pmos_rvt l=40n nfin=4 m=5   $ gate load as Nmj, pmos since ts rises from ground
Nvi  tsb    ts     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nvj  tsb    ts     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nvk  ts     tsb    vdd    vdd  pmos_rvt l=40n nfin=1   $ pulls ts up once tsb falls, so the slow ramp switches cleanly

* opn is op, held low while a restarted window waits on ts
Nna  waitb  restart vdd   vdd  pmos_rvt l=20n nfin=1   $ minimum
Nnb  waitb  tsb    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nnc  waitb  restart n1    vss  nmos_rvt l=20n nfin=1   $ minimum
Nnd  n1     tsb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nne  opx    op     vdd    vdd  pmos_rvt l=20n nfin=1   $ two fins on op, as the time-out switch had
Nnf  opx    waitb  vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nng  opx    op     n2     vss  nmos_rvt l=20n nfin=1   $ as Nne
Nnh  n2     waitb  vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nni  opn    opx    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nnj  opn    opx    vss    vss  nmos_rvt l=20n nfin=1   $ minimum

* local wiring
Cab     ab     vss  {wire*0.15f}
Cad     ad     vss  {wire*0.15f}
Cp2b    p2b    vss  {wire*0.15f}
Cp2d    p2d    vss  {wire*0.15f}
Ctcb    tcb    vss  {wire*0.15f}
Ct1     t1     vss  {wire*0.15f}
Cu1     u1     vss  {wire*0.15f}
Cused   used   vss  {wire*0.15f}
Cx1     x1     vss  {wire*0.15f}
Cx2     x2     vss  {wire*0.15f}
Carm    arm    vss  {wire*0.15f}
Carmb   armb   vss  {wire*0.15f}
Co1     o1     vss  {wire*0.15f}
Co2     o2     vss  {wire*0.15f}
Cjx     jx     vss  {wire*0.15f}
Cop     op     vss  {wire*0.15f}
Cjo     jo     vss  {wire*0.15f}
Cra     ra     vss  {wire*0.15f}
Crh     rh     vss  {wire*0.15f}
Cc1     c1     vss  {wire*0.15f}
Ce1     e1     vss  {wire*0.15f}
Cwen    wen    vss  {wire*0.15f}
Cwb     wb     vss  {wire*0.15f}
Cw1     w1     vss  {wire*0.15f}
Cw2     w2     vss  {wire*0.15f}
Ctm     tm     vss  {wire*0.15f}
Cm1     m1     vss  {wire*0.15f}
Cm2     m2     vss  {wire*0.15f}
Cm3     m3     vss  {wire*0.15f}
Cm4     m4     vss  {wire*0.15f}
Cm5     m5     vss  {wire*0.15f}
Cm6     m6     vss  {wire*0.15f}
Cm7     m7     vss  {wire*0.15f}
Cf1     f1     vss  {wire*0.15f}
Cfire   fire   vss  {wire*0.15f}
Clate   late   vss  {wire*0.15f}
Cg1     g1     vss  {wire*0.15f}
Clateb  lateb  vss  {wire*0.15f}
Crs     rs     vss  {wire*0.15f}
Crsb    rsb    vss  {wire*0.15f}
Cs1     s1     vss  {wire*0.15f}
Crst    restart vss {wire*0.15f}
Cdefer  defer  vss  {wire*0.15f}
Cd1     d1     vss  {wire*0.15f}
Cd2     d2     vss  {wire*0.15f}
Cwaitb  waitb  vss  {wire*0.15f}
Copx    opx    vss  {wire*0.15f}
Cvd     vd     vss  {wire*0.15f}
Cv1     v1     vss  {wire*0.15f}
Cv2     v2     vss  {wire*0.15f}
Cts     ts     vss  {wire*0.15f}
Ctsb    tsb    vss  {wire*0.15f}
Copn    opn    vss  {wire*0.15f}
Cn1     n1     vss  {wire*0.15f}
Cn2     n2     vss  {wire*0.15f}
.ends txc_window
