window capture range in the ring with the real bias and divider
* ════════════════════════════════════════════════════════════════════════════
*  window.sp              window capture range in the core
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice
.options method=trap

.param band = 25
.param code = 456
.param tdref = 20n
.param tden = 20n
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

* ────────────────────────────────────────────────────────────────────────────
*  Supply, bias and fine DAC
* ────────────────────────────────────────────────────────────────────────────
vdd   vdd  0  {vdd}
vddw  vddw 0  {vdd}
ven   en   0  pwl(0 0 0.1n {vdd})
Xbias en vbn vbp vdd 0 txc_bias
Xdac  f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0 txc_finedac
Cvbn  vbn  0  {wire*1f}
Cvbp  vbp  0  {wire*1f}

.subckt bitdrv out vdd vss val=0
vs  in  vss {val*vdd}
rs  in  out 1k
.ends
Xf9 f9 vdd 0 bitdrv val={bit(code,9)}
Xf8 f8 vdd 0 bitdrv val={bit(code,8)}
Xf7 f7 vdd 0 bitdrv val={bit(code,7)}
Xf6 f6 vdd 0 bitdrv val={bit(code,6)}
Xf5 f5 vdd 0 bitdrv val={bit(code,5)}
Xf4 f4 vdd 0 bitdrv val={bit(code,4)}
Xf3 f3 vdd 0 bitdrv val={bit(code,3)}
Xf2 f2 vdd 0 bitdrv val={bit(code,2)}
Xf1 f1 vdd 0 bitdrv val={bit(code,1)}
Xf0 f0 vdd 0 bitdrv val={bit(code,0)}
Xg6 b6 vdd 0 bitdrv val={bit(band,6)}
Xg5 b5 vdd 0 bitdrv val={bit(band,5)}
Xg4 b4 vdd 0 bitdrv val={bit(band,4)}
Xg3 b3 vdd 0 bitdrv val={bit(band,3)}
Xg2 b2 vdd 0 bitdrv val={bit(band,2)}
Xg1 b1 vdd 0 bitdrv val={bit(band,1)}
Xg0 b0 vdd 0 bitdrv val={bit(band,0)}

* ────────────────────────────────────────────────────────────────────────────
*  Ring with its tap loads, as in txc_core
* ────────────────────────────────────────────────────────────────────────────
Xring p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd 0 txc_ring
Xob   p1 p2 ckp ckn vdd 0 txc_outbuf
Xlp   ckp vdd 0 lp INVx8_ASAP7_75t_R
Xln   ckn vdd 0 ln INVx8_ASAP7_75t_R
Cckp  ckp 0 {wire*10f}
Cckn  ckn 0 {wire*10f}
Ndn0  x0  p0  0   0   nmos_rvt l=20n nfin=2
Ndp0  x0  p0  vdd vdd pmos_rvt l=20n nfin=1
Ndn1  x1  p1  0   0   nmos_rvt l=20n nfin=2
Ndp1  x1  p1  vdd vdd pmos_rvt l=20n nfin=2
Ndn3  x3  p3  0   0   nmos_rvt l=20n nfin=4
Ndp3  x3  p3  vdd vdd pmos_rvt l=20n nfin=4
Cx0   x0  0   {wire*0.15f}
Cx1   x1  0   {wire*0.15f}
Cx3   x3  0   {wire*0.15f}

* ────────────────────────────────────────────────────────────────────────────
*  Divider, window and detector
* ────────────────────────────────────────────────────────────────────────────
* The window and detector sit on their own supply so that their power can be
* read apart from the ring.
vs1   s1   0  0
vs0   s0   0  {vdd}
rs1   s1   divsel1 1k
rs0   s0   divsel0 1k
vdh   dhs  0  pwl(0 {vdd} 1n {vdd} 1.02n 0)
rdh   dhs  divhold 1k
Xdiv  p2 divsel1 divsel0 divhold tc fdiv vdd 0 txc_div
Xwin  tc p0 p4 ref inj_en hold w j vbn vbp vddw 0 txc_window
Xpd   p4 j w rst q noedge vddw 0 txc_bbpd
Ctc   tc      0  {wire*1f}
Cfd   fdiv    0  {wire*1f}
Cw    w       0  {wire*1f}
Cj    j       0  {wire*1f}
Cq    q       0  {wire*1f}
Cne   noedge  0  {wire*1f}
Xlq   q      vdd 0 lq  BUFx2_ASAP7_75t_R
Xlne  noedge vdd 0 lne BUFx2_ASAP7_75t_R

* ────────────────────────────────────────────────────────────────────────────
*  Stimuli
* ────────────────────────────────────────────────────────────────────────────
* inj_en rises between two tc pulses and the reference has one rising edge,
* in the window under test. An earlier enable would open empty windows that
* disturb the ring before the test.
vref  refs 0  pulse(0 {vdd} {tdref} 15p 15p 2n 40n)
rref  refs ref 300
Cref  ref  0  {wire*1f}
ven2  ens  0  pulse(0 {vdd} {tden} 20p 20p 40n 80n)
ren   ens  inj_en 1k
vhold holds 0 0
rhold holds hold 1k
vrst  rsts 0  pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
rrst  rsts rst 1k

.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd}
.tran 0.5p 7.2n 0 1p uic

.control
* free-running run, finds the window cycle
run
meas tran ttc when v(tc)=0.35 rise=1 from=4n
meas tran tpo when v(p0)=0.35 rise=1 from=$&ttc
meas tran ta when v(p4)=0.35 rise=1 from=$&tpo
meas tran tp4a when v(p4)=0.35 rise=4 from=2.5n
meas tran tp4b when v(p4)=0.35 rise=8 from=2.5n
meas tran ttcf when v(tc)=0.35 fall=1 from=$&ttc
let t0 = (tp4b - tp4a)/4
let freq_ghz = 1e-9/t0
let tc_rise_ui = (ttc - ta)/t0
let tc_fall_ui = (ttcf - ta)/t0
let p0_rise_ui = (tpo - ta)/t0
echo "freq_ghz = $&freq_ghz"
echo "tc_rise_ui = $&tc_rise_ui"
echo "tc_fall_ui = $&tc_fall_ui"
echo "p0_rise_ui = $&p0_rise_ui"
set ta = "$&ta"
set t0 = "$&t0"
set tpo = "$&tpo"
let tden = ttc - 2n
alterparam tden = $&tden

* cases 1 to 5: the capture limits, then beyond them, then no reference
set k = 0
foreach off -0.3 0.3 -0.35 0.35 4
  let kk = $k + 1
  set k = "$&kk"
  let tdref = $ta + $off*$t0 - 8p
  alterparam tdref = $&tdref
  reset
  run
  let ta = $ta
  let t0 = $t0
  let topen = ta - 0.6*t0
  let tafter = ta + 0.7*t0
  let tq = ta + 1.2n
  meas tran tref when v(ref)=0.35 rise=1
  meas tran tw when v(w)=0.35 rise=1 from=$&topen
  meas tran twf when v(w)=0.35 fall=1 from=$&tw
  meas tran tp0f when v(p0)=0.35 fall=1 from=$&topen
  meas tran tar when v(p4)=0.35 rise=1 from=$&topen
  meas tran jmin min v(j) from=$&topen to=$&tafter
  let j_low_ps = 0
  let j_fall_ui = 0
  let j_before_w_ps = 0
  let captured = 0
  if jmin < 0.35
    meas tran tjf when v(j)=0.35 fall=1 from=$&topen
    meas tran tjr when v(j)=0.35 rise=1 from=$&tjf
    let j_low_ps = (tjr - tjf)*1e12
    let j_fall_ui = (tjf - ta)/t0
    let j_before_w_ps = (tw - tjf)*1e12
  end
  meas tran qv find v(q) at=$&tq
  meas tran nev find v(noedge) at=$&tq
  let ref_ui = (tref - ta)/t0
  let p0_vs_a_ui = (tp0f - ta)/t0
  let p0_vs_ref_ps = (tp0f - tref)*1e12
  let a_shift_ps = (tar - ta)*1e12
  let w_open_ui = (tw - ta)/t0
  let w_close_ui = (twf - ta)/t0
  let q_out = qv/v(vdd)[0]
  let noedge_out = nev/v(vdd)[0]
  if noedge_out < 0.5
    if tjr > tref
      if tjr - tref < 0.15*t0
        let captured = 1
      end
    end
  end
  let tp1 = ta - 8*t0
  let tp2 = ta + 8*t0
  meas tran iw avg i(vddw) from=$&tp1 to=$&tp2
  let power_uw = -iw*v(vdd)[0]*1e6
  echo "ref_ui_$k = $&ref_ui"
  echo "j_fall_ui_$k = $&j_fall_ui"
  echo "j_low_ps_$k = $&j_low_ps"
  echo "p0_vs_a_ui_$k = $&p0_vs_a_ui"
  echo "p0_vs_ref_ps_$k = $&p0_vs_ref_ps"
  echo "captured_$k = $&captured"
  echo "noedge_$k = $&noedge_out"
  echo "q_$k = $&q_out"
  echo "a_shift_ps_$k = $&a_shift_ps"
  echo "j_before_w_ps_$k = $&j_before_w_ps"
  echo "w_open_ui_$k = $&w_open_ui"
  echo "w_close_ui_$k = $&w_close_ui"
  echo "power_uw_$k = $&power_uw"
end
.endc
.end
