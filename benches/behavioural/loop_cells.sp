* ════════════════════════════════════════════════════════════════════════════
*  loop_cells.sp          behavioural window, detector and fine DAC
* ════════════════════════════════════════════════════════════════════════════

* ── Injection window ────────────────────────────────────────────────────────
* The window opens on the rising tap_open while tc and inj_en are high, and
* closes tclose after the rising tap_close (A). j is low inside the window
* until the first rising ref. The close delay is fixed here, not a starved
* chain, because this model only runs in the 4.0 GHz mode. The synchronous
* restart (hold) is not modelled.
.subckt beh_window tc tap_open tap_close ref inj_en w j vdd vss tclose=100p
Ain     [tc tap_open tap_close ref inj_en]  [tc_d open_d a_d ref_d en_d]  win_in

Aarm    [tc_d en_d]  arm  win_and
Aopen   arm    open_d  NULL  closed  inside  NULL  win_ff
Alate   a_d    a_late  win_late
Aclose  inside a_late  NULL  ~inside closed  NULL  win_ff
Aseen   inside ref_d   NULL  ~inside seen    NULL  win_ff

* j must fall before w rises on opening, and w must fall before j rises on
* closing so that the detector reads a window close as noedge.
Aj      [~inside seen]  j_d  win_j
Aw      inside  w_d  win_w
Aout    [w_d j_d]  [w j]  win_out

.model win_in   adc_bridge  in_low={0.5*vdd}  in_high={0.5*vdd}
+                           rise_delay=1p  fall_delay=1p
.model win_and  d_and       rise_delay=1p  fall_delay=1p
.model win_ff   d_dff       clk_delay=1p  set_delay=1p  reset_delay=1p
+                           rise_delay=1p  fall_delay=1p  ic=0
.model win_late d_buffer    rise_delay={tclose}  fall_delay={tclose}
.model win_j    d_or        rise_delay=5p  fall_delay=1p
.model win_w    d_buffer    rise_delay=5p  fall_delay=1p
.model win_out  dac_bridge  out_low=0  out_high={vdd}  t_rise=15p  t_fall=15p
.ends beh_window

* ── Bang-bang detector ──────────────────────────────────────────────────────
* The sampling flop is replaced by a time-difference integrator. While the
* gate (w delayed by 20 ps, so that j has already fallen) is high, span grows
* by 1 mV per ps that A is high and j is not, and falls likewise for j. Once
* both have risen it holds 1 mV per ps of (t_j - t_A), and its sign is taken
* 20 ps after the rising j. This keeps the decision threshold free of the
* analog time-point spacing, which a digital flop on bridged edges is not.
.subckt beh_bbpd a j w rst q noedge vdd vss
Bspan   vss span  i = 1e-6*(v(a,vss) - v(j,vss))/v(vdd,vss)*v(gate,vss)/v(vdd,vss)
+                  - 1e-15*v(span,vss)*(1 - v(gate,vss)/v(vdd,vss))/5p
Cspan   span vss  1f

Ain     [j w rst]  [j_d w_d rst_d]  pd_in
Asign   [%v(span)]  [early_d]  pd_sign
Agate   w_d   gate_d  pd_gate
Alate   j_d   j_late  pd_gate
Aearly  early_d  j_late  NULL  rst_d  q_d   NULL  pd_ff
Anone   ~w_d     j_d     NULL  rst_d  ne_d  NULL  pd_ff
Aout    [gate_d q_d ne_d]  [gate q noedge]  pd_out

.model pd_in    adc_bridge  in_low={0.5*vdd}  in_high={0.5*vdd}
+                           rise_delay=1p  fall_delay=1p
.model pd_sign  adc_bridge  in_low=0  in_high=0  rise_delay=1p  fall_delay=1p
.model pd_gate  d_buffer    rise_delay=20p  fall_delay=20p
.model pd_ff    d_dff       clk_delay=100p  set_delay=1p  reset_delay=1p
+                           rise_delay=1p  fall_delay=1p  ic=0
.model pd_out   dac_bridge  out_low=0  out_high={vdd}  t_rise=15p  t_fall=15p
.ends beh_bbpd

* ── Fine DAC ────────────────────────────────────────────────────────────────
* vctl = vnom at code 512 and moves vlsb per code.
.subckt beh_finedac f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vctl vdd vss vnom=0.35 vlsb=195.3u
Bdac  vctl vss  v = vnom + vlsb*((512*v(f9,vss) + 256*v(f8,vss) + 128*v(f7,vss)
+                 + 64*v(f6,vss) + 32*v(f5,vss) + 16*v(f4,vss) + 8*v(f3,vss)
+                 + 4*v(f2,vss) + 2*v(f1,vss) + v(f0,vss))/v(vdd,vss) - 512)
.ends beh_finedac
