* ════════════════════════════════════════════════════════════════════════════
*  div.sp                 behavioural divide-by-n with terminal count
* ════════════════════════════════════════════════════════════════════════════

* A five-bit counter runs 0..n-1 and wraps when every bit that is set in n-1
* is set, so n is a parameter without any change to the netlist. tc is the
* wrap decode registered once, so it is high for the ck period after count
* n-1 and never glitches.
.subckt beh_div ck hold tc fdiv vdd vss n=16

* ── Inputs ──────────────────────────────────────────────────────────────────
Ain    [ck hold]  [ck_d hold_d]  div_in
.model div_in  adc_bridge  in_low={0.5*vdd}  in_high={0.5*vdd}
+                          rise_delay=1p  fall_delay=1p

* ── Wrap mask, bits of n-1 ──────────────────────────────────────────────────
Vmask0  m0  vss  {vdd*(floor((n-1)/1)  - 2*floor((n-1)/2))}
Vmask1  m1  vss  {vdd*(floor((n-1)/2)  - 2*floor((n-1)/4))}
Vmask2  m2  vss  {vdd*(floor((n-1)/4)  - 2*floor((n-1)/8))}
Vmask3  m3  vss  {vdd*(floor((n-1)/8)  - 2*floor((n-1)/16))}
Vmask4  m4  vss  {vdd*(floor((n-1)/16) - 2*floor((n-1)/32))}
Amask  [m0 m1 m2 m3 m4]  [m0_d m1_d m2_d m3_d m4_d]  div_in

* ── Next count ──────────────────────────────────────────────────────────────
Acarry2  [q0 q1]      c2      div_and
Acarry3  [c2 q2]      c3      div_and
Acarry4  [c3 q3]      c4      div_and
Asum1    [q1 q0]      s1      div_xor
Asum2    [q2 c2]      s2      div_xor
Asum3    [q3 c3]      s3      div_xor
Asum4    [q4 c4]      s4      div_xor

Ahit0    [q0 ~m0_d]   h0      div_or
Ahit1    [q1 ~m1_d]   h1      div_or
Ahit2    [q2 ~m2_d]   h2      div_or
Ahit3    [q3 ~m3_d]   h3      div_or
Ahit4    [q4 ~m4_d]   h4      div_or
Awrap    [h0 h1 h2 h3 h4]  wrap  div_and

Anext0   [~q0 ~wrap]  n0      div_and
Anext1   [s1 ~wrap]   n1      div_and
Anext2   [s2 ~wrap]   n2      div_and
Anext3   [s3 ~wrap]   n3      div_and
Anext4   [s4 ~wrap]   n4      div_and

* ── State ───────────────────────────────────────────────────────────────────
Aq0    n0    ck_d  NULL  hold_d  q0    NULL  div_ff
Aq1    n1    ck_d  NULL  hold_d  q1    NULL  div_ff
Aq2    n2    ck_d  NULL  hold_d  q2    NULL  div_ff
Aq3    n3    ck_d  NULL  hold_d  q3    NULL  div_ff
Aq4    n4    ck_d  NULL  hold_d  q4    NULL  div_ff
Atc    wrap  ck_d  NULL  hold_d  tc_d  NULL  div_ff

* ── Outputs ─────────────────────────────────────────────────────────────────
Aout   [tc_d q3]  [tc fdiv]  div_out

* The 40 ps clock-to-q puts tc about 0.2 UI after the rising ck at 4 GHz.
.model div_ff   d_dff  clk_delay=40p  set_delay=1p  reset_delay=1p
+                      rise_delay=1p  fall_delay=1p  ic=0
.model div_and  d_and  rise_delay=1p  fall_delay=1p
.model div_or   d_or   rise_delay=1p  fall_delay=1p
.model div_xor  d_xor  rise_delay=1p  fall_delay=1p
.model div_out  dac_bridge  out_low=0  out_high={vdd}  t_rise=15p  t_fall=15p
.ends beh_div
