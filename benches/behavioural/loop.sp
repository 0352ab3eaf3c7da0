beh_ring loop closed through the tracking filter
* ════════════════════════════════════════════════════════════════════════════
*  loop.sp                behavioural loop with the RTL filter
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include ring.sp
.include div.sp
.include loop_cells.sp

* loop_setup.spice is written into the run folder by run_loop.py and sets
* tref (first rising reference edge), inj (injection on), ki, preset and tstop.
.include loop_setup.spice

.param f0    = 4.02g
.param vnom  = 0.35
.param vlsb  = {0.2/1024}
.param gain  = {1e-4*f0/vlsb}
.param tref_period = 4n

vdd  vdd  0  {vdd}

* ── Stimuli ─────────────────────────────────────────────────────────────────
vref    ref_s   0  pulse(0 {vdd} {tref-7.5p} 15p 15p {tref_period/2-15p} {tref_period})
Rref    ref_s   ref  300
vhold   hold    0  pwl(0 {vdd} 0.3n {vdd} 0.315n 0)
vinj    inj_en  0  {inj*vdd}
vpdrst  pd_rst  0  pwl(0 {vdd} 1n {vdd} 1.015n 0)
* rst_n falls after time zero so that the filter sees an edge and resets
vrstn   rst_n   0  pwl(0 {vdd} 50p {vdd} 65p 0 1n 0 1.015n {vdd})
vtrack  track   0  pwl(0 0 {tref+18n} 0 {tref+18.015n} {vdd})

* ── Loop ────────────────────────────────────────────────────────────────────
Xring   p0 p1 p2 p3 p4 w j vctl vdd 0  beh_ring f0={f0} gain={gain} vnom={vnom}
Xdiv    p2 hold tc fdiv vdd 0          beh_div n=16
Xwindow tc p0 p4 ref inj_en w j vdd 0  beh_window tclose=100p
Xpd     p4 j w pd_rst q noedge vdd 0   beh_bbpd
Xdac    fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vctl vdd 0
+       beh_finedac vnom={vnom} vlsb={vlsb}

* filter in d_cosim, inputs and outputs in port declaration order
Afilter_in  [ref rst_n track q noedge]  [ref_d rst_n_d track_d early_d noedge_d]  filter_in
Afilter     [ref_d rst_n_d track_d early_d noedge_d]
+           [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+            band6 band5 band4 band3 band2 band1 band0]  filter
Afilter_out [fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+           [fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]  filter_out

.model filter_in  adc_bridge  in_low={0.5*vdd}  in_high={0.5*vdd}  rise_delay=1p  fall_delay=1p
.model filter_out dac_bridge  out_low=0  out_high={vdd}  t_rise=15p  t_fall=15p
.model filter     d_cosim  simulation="ivlng"
+                 sim_args=["./track_top.vvp" "+preset=512" "+ki=128"]

* ── Loads ───────────────────────────────────────────────────────────────────
Cp0   p0    0  {wire*1f}
Cp1   p1    0  {wire*1f}
Cp2   p2    0  {wire*1f}
Cp3   p3    0  {wire*1f}
Cp4   p4    0  {wire*1f}
Cw    w     0  {wire*1f}
Cj    j     0  {wire*1f}
Cref  ref   0  {wire*1f}
Ctc   tc    0  {wire*1f}

* fine code as a voltage, 1 V per LSB
Bcode code  0  v = (512*v(fine9) + 256*v(fine8) + 128*v(fine7) + 64*v(fine6) + 32*v(fine5)
+                 + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0))/v(vdd)

.options method=trap
.tran 1p {tstop} 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_waves.txt v(ref) v(p0) v(p4) v(j) v(w) v(tc) v(q) v(noedge) v(code) v(vctl) v(xpd.span)
rusage totcputime
.endc
.end
