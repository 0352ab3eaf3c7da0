cosim smoke test of track_top through d_cosim
* ════════════════════════════════════════════════════════════════════════════
*  cosim.sp               d_cosim smoke test of the filter wrapper
* ════════════════════════════════════════════════════════════════════════════
* track_top.vvp must be in the run folder, which cosim.sh takes care of.
* Window n opens at the reference edge t = 1 + 4n ns, and its decision is
* driven 0.7 ns later, as the detector would.

.include corner.spice
.include cells.spice

.options method=trap
vdd vdd 0 {vdd}

* ── Stimuli ───────────────────────────────────────────────────────────────────

vref    refa    0  pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst    rsta    0  pwl(0 0  6n 0  6.02n {vdd})
vtrack  tracka  0  pwl(0 0  29.7n 0  29.72n {vdd})
vearly  earlya  0  pwl(0 0  29.7n 0  29.72n {vdd}  125.7n {vdd}  125.72n 0)
vnoedge noedgea 0  pwl(0 0  125.7n 0  125.72n {vdd}  145.7n {vdd}  145.72n 0)

* ── Filter in Icarus ──────────────────────────────────────────────────────────

ain [refa rsta tracka earlya noedgea] [refd rstd trackd earlyd noedged] sense
.model sense adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p

adut [refd rstd trackd earlyd noedged]
+    [fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 bd6 bd5 bd4 bd3 bd2 bd1 bd0] track
.model track d_cosim simulation="ivlng" delay=10p
+ sim_args=["./track_top.vvp" "+preset=600" "+ki=64" "+band=45"]

* ── Fine code drivers ─────────────────────────────────────────────────────────

aout [fd9 fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0] [fa9 fa8 fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0] drive
aband [bd6 bd5 bd4 bd3 bd2 bd1 bd0] [b6 b5 b4 b3 b2 b1 b0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=10p t_fall=10p

xbuf9 fa9 vdd 0 fine9 BUFx2_ASAP7_75t_R
xbuf8 fa8 vdd 0 fine8 BUFx2_ASAP7_75t_R
xbuf7 fa7 vdd 0 fine7 BUFx2_ASAP7_75t_R
xbuf6 fa6 vdd 0 fine6 BUFx2_ASAP7_75t_R
xbuf5 fa5 vdd 0 fine5 BUFx2_ASAP7_75t_R
xbuf4 fa4 vdd 0 fine4 BUFx2_ASAP7_75t_R
xbuf3 fa3 vdd 0 fine3 BUFx2_ASAP7_75t_R
xbuf2 fa2 vdd 0 fine2 BUFx2_ASAP7_75t_R
xbuf1 fa1 vdd 0 fine1 BUFx2_ASAP7_75t_R
xbuf0 fa0 vdd 0 fine0 BUFx2_ASAP7_75t_R

cfine9 fine9 0 {wire*1f}
cfine8 fine8 0 {wire*1f}
cfine7 fine7 0 {wire*1f}
cfine6 fine6 0 {wire*1f}
cfine5 fine5 0 {wire*1f}
cfine4 fine4 0 {wire*1f}
cfine3 fine3 0 {wire*1f}
cfine2 fine2 0 {wire*1f}
cfine1 fine1 0 {wire*1f}
cfine0 fine0 0 {wire*1f}

* ── Run and checks ────────────────────────────────────────────────────────────

* The buffers only carry static codes, so a 20 ps print step is enough and
* the edges are still refined by the step control.
.control
tran 20p 330n
rusage time

let half = 0.5*v(vdd)
let fine = (v(fine9) gt half)*512 + (v(fine8) gt half)*256 + (v(fine7) gt half)*128
+        + (v(fine6) gt half)*64 + (v(fine5) gt half)*32 + (v(fine4) gt half)*16
+        + (v(fine3) gt half)*8 + (v(fine2) gt half)*4 + (v(fine1) gt half)*2
+        + (v(fine0) gt half)
let band = (v(b6) gt half)*64 + (v(b5) gt half)*32 + (v(b4) gt half)*16
+        + (v(b3) gt half)*8 + (v(b2) gt half)*4 + (v(b1) gt half)*2 + (v(b0) gt half)

* Expected codes with preset 600 and ki 0.25 LSB: reset, preset, 16 steps of
* ki, one geared step, seven more, five missing edges, then upward at ki.
meas tran fine_reset  find fine at=3n
meas tran fine_preset find fine at=23n
meas tran fine_ramp   find fine at=99n
meas tran fine_gear   find fine at=103n
meas tran fine_geared find fine at=131n
meas tran fine_noedge find fine at=151n
meas tran fine_final  find fine at=327n
meas tran band_code   find band at=327n

* Delay from the reference edge at 101 ns to the fine code change it makes
let level = half[0]
meas tran fine_delay trig v(refa) val=$&level td=100n rise=1
+                    targ v(fine0) val=$&level td=100n rise=1

let mismatches = (fine_reset ne 512) + (fine_preset ne 600) + (fine_ramp ne 596)
+              + (fine_gear ne 595) + (fine_geared ne 588) + (fine_noedge ne 588)
+              + (fine_final ne 599) + (band_code ne 45)
print fine_delay mismatches
if mismatches > 0
  echo error: fine or band code differs from the expected sequence
end
.endc

.end
