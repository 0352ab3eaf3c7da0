* ════════════════════════════════════════════════════════════════════════════
*  txc_window.sp          injection window and reference gate
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_window tc out a p1 p2 ref inj_en hold ds1 ds0 w j timely tmo vbn vbp vdd vss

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

* p1 tap, the load of one inverter, as on every ring node
Nbi  p1b    p1     vdd    vdd  pmos_rvt l=20n nfin=2   $ four fins on p1, as the dummy had; rvt, since w at ff came early enough to cut out's high phase to a quarter
Nbj  p1b    p1     vss    vss  nmos_rvt l=20n nfin=2   $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Arm, once for each rising tc
* ────────────────────────────────────────────────────────────────────────────
Nta  tcb    tc     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntb  tcb    inj_en vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntc  tcb    tc     t1     vss  nmos_rvt l=20n nfin=2   $ minimum for two in series
Ntd  t1     inj_en vss    vss  nmos_rvt l=20n nfin=2   $ as above

* used is set by the open and cleared while tc is low
Nua  u1     tcb    vdd    vdd  pmos_rvt l=20n nfin=2   $ two fins, so that used is set within the open's short j pulse and the window cannot open twice
Nub  used   jo     u1     vdd  pmos_rvt l=20n nfin=2   $ next to used, so that arming shares no charge into it
Nuc  used   tcb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum

* armed while p2 is low ahead of the window's a fall
Nxa  x1     tcb    vdd    vdd  pmos_rvt l=20n nfin=3   $ three in series
Nxb  x2     used   x1     vdd  pmos_rvt l=20n nfin=3   $ as above
Nxc  arm    p2d     x2     vdd  pmos_rvt l=20n nfin=3   $ as above, tap load
Nxd  arm    tcb    vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nxe  arm    used   vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nxf  arm    p2d     vss    vss  nmos_rvt l=20n nfin=1   $ minimum, tap load
Nya  armb   arm    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nyb  armb   arm    vss    vss  nmos_rvt l=20n nfin=2   $ drives w's enable

* A reference edge taken before the open needs no open at all, since w
* injects it. armo leaves the open out then, so j stays high and no short
* j pulse has to end before w rises, which the slow open at ss could not do.
Npc1 pcb    ref    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Npc2 pcb    ra     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Npc3 pcb    ref    z1     vss  nmos_rvt l=20n nfin=2   $ two in series
Npc4 z1     ra     vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nao1 armo   arm    vdd    vdd  pmos_rvt l=20n nfin=2   $ drives the open stack's 6 fins
Nao2 armo   pcb    vdd    vdd  pmos_rvt l=20n nfin=2   $ as above
Nao3 armo   arm    z2     vss  nmos_rvt l=20n nfin=3   $ two in series
Nao4 z2     pcb    vss    vss  nmos_rvt l=20n nfin=3   $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Open as a falls
* ────────────────────────────────────────────────────────────────────────────
* armo is settled before a falls, so a alone times the open, one gate
* ahead of j.
Noa  o1     a       vdd    vdd  pmos_lvt l=20n nfin=6   $ a load, lvt so that j falls soon after a, wide for the third device; straight from a, since the buffer delayed the open past the -1 % step's late ring at ss
Nob  o2     armo   o1     vdd  pmos_lvt l=20n nfin=6   $ as above
Noc  op     jx     o2     vdd  pmos_lvt l=20n nfin=6   $ lets go two gates after the open, so that an early reference does not fight it
Nka  op     jo     vdd    vdd  pmos_rvt l=40n nfin=1   $ keeper, weaker than the open and the close
Nkb  op     jo     vss    vss  nmos_rvt l=40n nfin=1   $ as above
Nqa  jo     op     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nqb  jo     op     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nqc  jo     inj_en vdd    vdd  pmos_rvt l=20n nfin=2   $ inj_en low closes the window, also at power-up
Nza  jx     jo     vdd    vdd  pmos_rvt l=20n nfin=2   $ drives the open stack and the close
Nzb  jx     jo     vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nja  j      op     vdd    vdd  pmos_rvt l=20n nfin=6   $ the injected edge, about 26 fins on j
Njb  j      op     vss    vss  nmos_lvt l=20n nfin=6   $ as above, lvt so that j falls before w rises

* ────────────────────────────────────────────────────────────────────────────
*  Close on the rising reference edge
* ────────────────────────────────────────────────────────────────────────────
* ra is armed while ref is low from tc's rise, about a UI before A, until
* the window closes, so a rising reference edge that comes before the open
* is kept and closes the window as soon as it has opened. The close waits
* for jx, two gates after the open, as the open lets go at jx, so the two
* never fight and used is set before the window closes; W then injects that
* edge at its own rise. A reference that is already
* high at tc's rise, or a falling edge, never closes the window.
Nri  r2     used   vdd    vdd  pmos_rvt l=20n nfin=2   $ armed before the open
Nrh  rp     tcb    r2     vdd  pmos_rvt l=20n nfin=2   $ as above
Nrg  rp     jo     vdd    vdd  pmos_rvt l=20n nfin=3   $ armed while open
Nrb  ra     ref    rp     vdd  pmos_rvt l=20n nfin=3   $ three fins, so ra arms fast enough for the -1 % step's late ring at ss
Nrc  ra     jo     r3     vss  nmos_rvt l=20n nfin=1   $ disarm once closed
Nrj  r3     used   vss    vss  nmos_rvt l=20n nfin=1   $ as above, not before the open
Nrl  r3     tcb    vss    vss  nmos_rvt l=20n nfin=1   $ as above, and once tc has fallen
Nrd  op     ref    c1     vss  nmos_lvt l=20n nfin=5   $ close, lvt to follow the reference closely, five fins for three in series
Nre  c1     ra     c2     vss  nmos_lvt l=20n nfin=5   $ as above
Nrk  c2     jx     vss    vss  nmos_lvt l=20n nfin=5   $ as above
Nrm  c2     armo   vss    vss  nmos_lvt l=20n nfin=5   $ beside Nrk: once armo has shut the open stack, the close need not wait for jx, so a reference just after the open still lands before w rises at ss
Nrf  op     late   vss    vss  nmos_lvt l=20n nfin=6   $ close on the time-out, two gates after fire rises, lvt and wide against the twelve j-driver fins on op, so that j follows the flag within a few gates

* ────────────────────────────────────────────────────────────────────────────
*  W, set as the window opens, cleared as a rises
* ────────────────────────────────────────────────────────────────────────────
* w is set a gate after p1 falls, about 0.25 UI before A, once out has
* risen. A reference taken before that waits for w and is injected as it
* rises, so no injection cuts out's high phase below a quarter of the
* period. wen is set beside op and floats high until a rises.
Nea  e1     ad      vdd    vdd  pmos_rvt l=20n nfin=2   $ a load, as the open
Neb  wen    armb   e1     vdd  pmos_rvt l=20n nfin=2   $ as above
Nec  wen    ad      vss    vss  nmos_rvt l=20n nfin=1   $ a load, minimum
Ned  wen    fire   vss    vss  nmos_rvt l=20n nfin=1   $ the time-out ends w for this window, so a stopped ring restarts
Nwa  wb     p1b    w1     vss  nmos_lvt l=20n nfin=3   $ lvt so that w follows p1 closely
Nwb  w1     wen    vss    vss  nmos_lvt l=20n nfin=3   $ as above
Nwf  vss    out    vss    vss  nmos_lvt l=20n nfin=3   $ gate load only, so that out keeps the load of the other ring nodes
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
Nma  m1     op     vdd    vdd  pmos_rvt l=20n nfin=2   $ recharge once closed
Nmb  tm     w      m1     vdd  pmos_rvt l=20n nfin=2   $ as above
Nmc  tm     a       m2     vss  nmos_rvt l=20n nfin=2   $ a load, straight from a, since the tap buffer's two gates added a fixed delay that does not follow the UI; two fins, so that the switch does not limit the starved current at ss
Nmd  m2     op     m3     vss  nmos_rvt l=20n nfin=4   $ as Nmc
Nme  m3     vbn    vss    vss  nmos_rvt l=40n nfin=1 m=14  $ starved, fourteen units in the 3.5 GHz mode, sets the time-out against Nmj; an array, so its mismatch spreads the time-out little
* the current rises faster than N, 14, 17 and 23 units, so that the time-out,
* which holds a fixed gate delay besides its ramp, is the same share of a UI
* in every mode
Nmm  m3     ds0    m8     vss  nmos_rvt l=20n nfin=2   $ 4.0 GHz mode, two fins so the switch does not limit the leg
Nmn  m8     vbn    vss    vss  nmos_rvt l=40n nfin=1 m=3   $ three units more, 17 of 14
Nmo  m3     ds1    m9     vss  nmos_rvt l=20n nfin=2   $ 4.5 GHz mode, as Nmm
Nmp  m9     vbn    vss    vss  nmos_rvt l=40n nfin=1 m=9   $ nine units more, 23 of 14
Nmf  tm     w      m4     vss  nmos_rvt l=20n nfin=1   $ minimum
Nmg  m4     j      m5     vss  nmos_rvt l=20n nfin=1   $ minimum
Nmh  m5     vbn    m6     vss  nmos_rvt l=40n nfin=2 m=6   $ starved, two in series, about a third of Nme's current
Nmi  m6     vbn    vss    vss  nmos_rvt l=40n nfin=2 m=6   $ as above
Nmj  vss    tm     vss    vss  nmos_rvt l=40n nfin=4 m=11  $ gate load of about 5 fF, not a designed capacitor, so the time-out follows the ring current and not cscale
* Once the time-out starts to fire, late pulls tm down while the window is
* open, so fire, timely and late switch within a few gates of each other
* and a reference just before the time-out is not flagged as missing.
Nmk  tm     late   m7     vss  nmos_rvt l=20n nfin=3   $ regenerative, three fins against the larger load on tm
Nml  m7     op     vss    vss  nmos_rvt l=20n nfin=3   $ as Nmk, released as the window closes, so tm recharges

* hold keeps j low until the reference edge
Nfa  f1     hold   vdd    vdd  pmos_rvt l=20n nfin=4   $ in series with Nfb, as wide
Nfb  fire   tm     f1     vdd  pmos_rvt l=20n nfin=4   $ wide, so that fire follows tm's slow fall closely and drives the wide timely gate
Nfc  fire   tm     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nfd  fire   hold   vss    vss  nmos_rvt l=20n nfin=1   $ minimum
* timely follows fire alone, so it stays low until tm has recharged after
* the close and the detector's latch and the tmo flop are set at every
* seed. Gating it with op, so that a reference just before the time-out
* would not set noedge, left too short a pulse under mismatch.
Nga  timely fire   vdd    vdd  pmos_rvt l=20n nfin=5   $ timely carries 1 fF of route for each unit of wire
Ngb  timely fire   vss    vss  nmos_rvt l=20n nfin=5   $ as Nga

* The time-out closes the window from late, one gate after timely falls, so
* that timely is low for two gate delays before j rises and the detector's
* noedge flop can take it.
Ngf  lateb  fire   vdd    vdd  pmos_rvt l=20n nfin=2   $ sized so that the time-out is as it was through timely's route
Ngg  lateb  fire   vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nha  late   lateb  vdd    vdd  pmos_rvt l=20n nfin=3   $ drives the close and the regenerative device, three fins against op's arming device, so the time-out stays as it was
Nhb  late   lateb  vss    vss  nmos_rvt l=20n nfin=2   $ as above

* ────────────────────────────────────────────────────────────────────────────
*  Time-out toggle
* ────────────────────────────────────────────────────────────────────────────
* tmo changes once for every time-out, so the logic counts time-outs by
* reference cycle, however long noedge stays set. A true single-phase flop
* clocked from timely's fall, which is what sets noedge, with its output fed
* back as data, and a keeper on the output node, since the clock can stay
* low for many reference periods. fire alone would also toggle it for a
* late reference that closed the window first.
Ntf1 tck    timely vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntf2 tck    timely vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Nta1 t2     tq     vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Nta2 ta     tck    t2     vdd  pmos_rvt l=20n nfin=1   $ minimum
Nta3 ta     tq     vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Ntb1 tb     tck    vdd    vdd  pmos_rvt l=20n nfin=1   $ minimum
Ntb2 tb     ta     t3     vss  nmos_rvt l=20n nfin=1   $ minimum
Ntb3 t3     tck    vss    vss  nmos_rvt l=20n nfin=1   $ minimum
Ntc1 tq     tb     vdd    vdd  pmos_rvt l=20n nfin=2   $ two fins, to override the keeper
Ntc2 tq     tck    t4     vss  nmos_rvt l=20n nfin=2   $ as above
Ntc3 t4     tb     vss    vss  nmos_rvt l=20n nfin=2   $ as above
Ntd1 tmo    tq     vdd    vdd  pmos_rvt l=20n nfin=2   $ drives the route to the logic
Ntd2 tmo    tq     vss    vss  nmos_rvt l=20n nfin=2   $ as above
Nte1 t5     tmo    vdd    vdd  pmos_rvt l=40n nfin=1   $ keeper, two long devices in series so the flop's stage overrides it
Nte2 tq     tmo    t5     vdd  pmos_rvt l=40n nfin=1   $ as above
Nte3 tq     tmo    t6     vss  nmos_rvt l=40n nfin=1   $ as above
Nte4 t6     tmo    vss    vss  nmos_rvt l=40n nfin=1   $ as above

* local wiring
Cp1b    p1b    vss  {wire*0.15f}
Cpcb    pcb    vss  {wire*0.15f}
Carmo   armo   vss  {wire*0.15f}
Cz1     z1     vss  {wire*0.15f}
Cz2     z2     vss  {wire*0.15f}
Cr2     r2     vss  {wire*0.15f}
Crp     rp     vss  {wire*0.15f}
Cr3     r3     vss  {wire*0.15f}
Cc2     c2     vss  {wire*0.15f}
Cm8     m8     vss  {wire*0.15f}
Cm9     m9     vss  {wire*0.15f}
Ct2     t2     vss  {wire*0.15f}
Ctck    tck    vss  {wire*0.15f}
Cta     ta     vss  {wire*0.15f}
Ctb     tb     vss  {wire*0.15f}
Ct3     t3     vss  {wire*0.15f}
Ctq     tq     vss  {wire*0.15f}
Ct4     t4     vss  {wire*0.15f}
Ct5     t5     vss  {wire*0.15f}
Ct6     t6     vss  {wire*0.15f}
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
Clateb  lateb  vss  {wire*0.15f}
.ends txc_window
