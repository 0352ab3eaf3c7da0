window, injection stage and detector in a five-stage ring
* ════════════════════════════════════════════════════════════════════════════
*  window.sp              window, injection and detector in a ring
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.options method=trap

.param ibias = 20u
.param cnode = 2.6f
.param period = 250p
.param ta = 3n
.param tdref = 10n
.param tdtc = 10n
.param enable = 0

* ────────────────────────────────────────────────────────────────────────────
*  Supplies and stand-in bias
* ────────────────────────────────────────────────────────────────────────────
vdd   vdd  0  {vdd}
vddw  vddw 0  {vdd}
ibn   vdd  vbn {ibias}
nbn   vbn  vbn  0    0    nmos_rvt l=40n nfin=2 m=2
nmp   vbp  vbn  0    0    nmos_rvt l=40n nfin=2 m=2
nbp   vbp  vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=2

* ────────────────────────────────────────────────────────────────────────────
*  Ring
* ────────────────────────────────────────────────────────────────────────────
xinj  p4 w j p0 vbn vbp vddw 0 txc_injstage
xs1   p0 p1 vbn vbp vdd 0 txc_stage
xs2   p1 p2 vbn vbp vdd 0 txc_stage
xs3   p2 p3 vbn vbp vdd 0 txc_stage
xs4   p3 p4 vbn vbp vdd 0 txc_stage
c0    p0  0  {cscale*cnode+wire*1f}
c1    p1  0  {cscale*cnode+wire*1f}
c2    p2  0  {cscale*cnode+wire*1f}
c3    p3  0  {cscale*cnode+wire*1f}
c4    p4  0  {cscale*cnode+wire*1f}

* ────────────────────────────────────────────────────────────────────────────
*  Window and detector
* ────────────────────────────────────────────────────────────────────────────
xwin  tc p0 p4 ref inj_en hold w j vbn vbp vddw 0 txc_window
xpd   p4 j w rst q noedge vddw 0 txc_bbpd
cw    w       0  {wire*1f}
cj    j       0  {wire*1f}
cq    q       0  {wire*1f}
cne   noedge  0  {wire*1f}
xlq   q      vdd 0 lq  BUFx2_ASAP7_75t_R
xln   noedge vdd 0 lne BUFx2_ASAP7_75t_R

* ────────────────────────────────────────────────────────────────────────────
*  Stimuli
* ────────────────────────────────────────────────────────────────────────────
* The reference has a single rising edge, in the window under test. tc is
* timed from a first free-running run, high from 1.1 to 0.1 UI before A
* rises, so it also overlaps the tap_open pulse of the cycle before.
vref  refs 0 pulse(0 {vdd} {tdref} 15p 15p {8*period} {16*period})
rref  refs ref 300
cref  ref  0  {wire*1f}
vtc   tcs  0 pulse(0 {vdd} {tdtc} 20p 20p {period-20p} {16*period})
rtc   tcs  tc 500
ctc   tc   0  {wire*1f}
ven   ens  0 {enable*vdd}
ren   ens  inj_en 1k
vhold holds 0 0
rhold holds hold 1k
vrst  rsts 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
rrst  rsts rst 1k

.ic v(p0)=0 v(xwin.sn)={vdd} v(xwin.pend)=0 v(xwin.wq)=0
.tran 0.5p 5.6n 0 1p

.control
* free-running run, sets the window cycle
run
meas tran t0a when v(p4)=0.35 rise=1 from=2.5n
meas tran t0b when v(p4)=0.35 rise=5 from=2.5n
let t0 = (t0b - t0a)/4
meas tran ta when v(p4)=0.35 rise=1 from=3n
let freq_ghz = 1e-9/t0
print freq_ghz
set ta = "$&ta"
set t0 = "$&t0"
let tdtc = ta - 1.1*t0 - 10p
alterparam tdtc = $&tdtc
alterparam period = $&t0
alterparam enable = 1

* cases 1 to 5: early, late, absent, then the capture limits
set k = 0
foreach off -0.35 0.35 4 -0.3 0.3
  let kk = $k + 1
  set k = "$&kk"
  let tdref = $ta + $off*$t0 - 7.5p
  alterparam tdref = $&tdref
  reset
  run
  let ta = $ta
  let t0 = $t0
  let topen = ta - 0.6*t0
  let tafter = ta + 0.6*t0
  meas tran tref when v(ref)=0.35 rise=1
  meas tran tw when v(w)=0.35 rise=1
  meas tran twf when v(w)=0.35 fall=1
  meas tran tp0f when v(p0)=0.35 fall=1 from=$&topen
  meas tran jmin min v(j) from=$&topen to=$&tafter
  let j_low_ps = 0
  let j_before_w_ps = 0
  if jmin < 0.35
    meas tran tjf when v(j)=0.35 fall=1 from=$&topen
    meas tran tjr when v(j)=0.35 rise=1 from=$&tjf
    let j_low_ps = (tjr - tjf)*1e12
    let j_before_w_ps = (tw - tjf)*1e12
  end
  let tq = ta + 1.5n
  meas tran qv find v(q) at=$&tq
  meas tran nev find v(noedge) at=$&tq
  let p0_vs_a_ui = (tp0f - ta)/t0
  let p0_vs_ref_ps = (tp0f - tref)*1e12
  let w_open_ui = (tw - ta)/t0
  let w_close_ui = (twf - ta)/t0
  let tp1 = ta - 8*t0
  let tp2 = ta + 8*t0
  meas tran iw avg i(vddw) from=$&tp1 to=$&tp2
  let power_uw = -iw*v(vdd)[0]*1e6
  let q_out = qv/v(vdd)[0]
  let noedge_out = nev/v(vdd)[0]
  echo "offset_ui_$k = $off"
  echo "j_low_ps_$k = $&j_low_ps"
  echo "p0_vs_a_ui_$k = $&p0_vs_a_ui"
  echo "p0_vs_ref_ps_$k = $&p0_vs_ref_ps"
  echo "noedge_$k = $&noedge_out"
  echo "q_$k = $&q_out"
  echo "j_before_w_ps_$k = $&j_before_w_ps"
  echo "w_open_ui_$k = $&w_open_ui"
  echo "w_close_ui_$k = $&w_close_ui"
  echo "power_uw_$k = $&power_uw"
end
.endc
.end
