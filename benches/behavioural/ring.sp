* ════════════════════════════════════════════════════════════════════════════
*  ring.sp                behavioural five-stage injection ring
* ════════════════════════════════════════════════════════════════════════════

* ── Slewing stage core ──────────────────────────────────────────────────────
* drive is 0..1 V (1 pulls the output high). Node x slews rail to rail at a
* rate set by vctl, so that the output crosses mid-supply 1/(10 f) after the
* input did, with f = f0 + gain*(vctl - vnom). The output is a cubic
* smoothstep of x, which gives 16 ps 20-80 % edges and needs no integration
* beyond the linear ramp of x. tlag is the fitted start-up lag of the ramp
* while the soft drive changes over.
.subckt beh_slew drive out vctl vdd vss f0=4g gain=2g vnom=0.35 init=0
.param tedge   = 18.8p
.param tlag    = 0.61p
.param vmargin = 20m

* slew rate in V/ps
Bspeed speed vss  v = 0.5e-12*v(vdd,vss)
+      / (0.1/max(f0 + gain*(v(vctl,vss) - vnom), 0.1*f0) - tlag)

* slew node
Bslew  vss x  i = 1e-3*v(speed,vss)
+      * ( v(drive,vss)*min(max((v(vdd,vss) - v(x,vss))/vmargin, 0), 1)
+        - (1 - v(drive,vss))*min(max(v(x,vss)/vmargin, 0), 1) )
Cslew  x    vss  1f        ic={init*vdd}

* output edge
Bu     u    vss  v = min(max((v(x,vss) - 0.5*v(vdd,vss))/(tedge*1e12*v(speed,vss)), -1), 1)
Bout   out  vss  v = v(vdd,vss)*(0.5 + 0.75*v(u,vss) - 0.25*v(u,vss)*v(u,vss)*v(u,vss))
.ends beh_slew

* ── Ring ────────────────────────────────────────────────────────────────────
* Logic levels are soft (tanh, 50 mV wide) so that the drive stays smooth
* and an edge falls between time points instead of on them. The slew nodes
* have no DC path, so a deck must run tran with uic, and init gives every
* stage its starting level (stage 0 starts switching at time zero).
.subckt beh_ring p0 p1 p2 p3 p4 w j vctl vdd vss f0=4g gain=2g vnom=0.35
.func high(node_v, supply_v) {0.5*(1 + tanh((node_v - 0.5*supply_v)/50m))}

* injection stage, out = NOT((a OR w) AND j)
Bdrive0 d0 vss v = 1 - (high(v(p4,vss), v(vdd,vss)) + high(v(w,vss), v(vdd,vss))
+                      - high(v(p4,vss), v(vdd,vss))*high(v(w,vss), v(vdd,vss)))
+                      * high(v(j,vss), v(vdd,vss))
Xstage0 d0 p0 vctl vdd vss beh_slew f0={f0} gain={gain} vnom={vnom} init=1

* plain stages
Bdrive1 d1 vss v = 1 - high(v(p0,vss), v(vdd,vss))
Xstage1 d1 p1 vctl vdd vss beh_slew f0={f0} gain={gain} vnom={vnom} init=0
Bdrive2 d2 vss v = 1 - high(v(p1,vss), v(vdd,vss))
Xstage2 d2 p2 vctl vdd vss beh_slew f0={f0} gain={gain} vnom={vnom} init=1
Bdrive3 d3 vss v = 1 - high(v(p2,vss), v(vdd,vss))
Xstage3 d3 p3 vctl vdd vss beh_slew f0={f0} gain={gain} vnom={vnom} init=0
Bdrive4 d4 vss v = 1 - high(v(p3,vss), v(vdd,vss))
Xstage4 d4 p4 vctl vdd vss beh_slew f0={f0} gain={gain} vnom={vnom} init=1
.ends beh_ring
