detector threshold and injection stage skew
* ════════════════════════════════════════════════════════════════════════════
*  bbpd.sp                detector threshold and injection skew
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.options method=trap

.param cnode = 20f
.csparam half = {vdd/2}
.param tda = 1n
.param tdj = 1n

* ────────────────────────────────────────────────────────────────────────────
*  Supplies and the ring's own bias, each node loaded as a ring node at 4 GHz
* ────────────────────────────────────────────────────────────────────────────
vdd   vdd  0  {vdd}
xbias vdd vbn vbp vdd 0 txc_bias
vhi   hi   0  {vdd}
vlo   lo   0  0

* ────────────────────────────────────────────────────────────────────────────
*  A, a ring tap from a txc_stage, and j from a kit buffer
* ────────────────────────────────────────────────────────────────────────────
* A is inverted once by the stage, so its drive falls when A is to rise.
vas   as   0 pulse({vdd} 0 {tda} 15p 15p 2n 4n)
xba   as   vdd 0 ad BUFx2_ASAP7_75t_R
xsa   ad   a  vbn vbp vdd 0 txc_stage
ca    a    0  {cscale*cnode+wire*1f}
vjs   js   0 pulse(0 {vdd} {tdj} 15p 15p 2n 4n)
xbj   js   vdd 0 j BUFx2_ASAP7_75t_R
cj    j    0  {wire*1f}

* ────────────────────────────────────────────────────────────────────────────
*  Detector and the two injection stage paths
* ────────────────────────────────────────────────────────────────────────────
vrst  rsts 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
rrst  rsts rst 1k
xpd   a j hi rst q noedge vdd 0 txc_bbpd
cq    q       0  {wire*1f}
cne   noedge  0  {wire*1f}
xlq   q      vdd 0 lq  BUFx2_ASAP7_75t_R
xln   noedge vdd 0 lne BUFx2_ASAP7_75t_R

* from a, window closed
xia   a  lo hi  outa vbn vbp vdd 0 txc_injstage
xla   outa nla vbn vbp vdd 0 txc_stage
cla   outa 0  {cscale*cnode+wire*1f}

* from j, window open
xij   a  hi j   outj vbn vbp vdd 0 txc_injstage
xlj   outj nlj vbn vbp vdd 0 txc_stage
clj   outj 0  {cscale*cnode+wire*1f}

.tran 0.5p 2n 0 0.5p

.control
* bisection on the A drive delay, bounded to 24 steps
let lo_td = 1n - 40p
let hi_td = 1n + 40p
set lo_td = "$&lo_td"
set hi_td = "$&hi_td"
set skew_early = 0
set skew_late = 0
set tres_early = 0
set tres_late = 0
repeat 24
  let mid = ($lo_td + $hi_td)/2
  set mid = "$&mid"
  alterparam tda = $mid
  reset
  run
  meas tran tam when v(a)=$&half rise=1
  meas tran tjm when v(j)=$&half rise=1
  meas tran qend find v(q) at=1.9n
  let skew = tjm - tam
  if qend > $&half
    meas tran tq when v(q)=$&half rise=1
    let tres = (tq - tjm)*1e12
    set skew_early = "$&skew"
    set tres_early = "$&tres"
    set lo_td = $mid
  else
    meas tran to2 when v(xpd.o2)=$&half fall=1
    let tres = (to2 - tjm)*1e12
    set skew_late = "$&skew"
    set tres_late = "$&tres"
    set hi_td = $mid
  end
  let span = ($hi_td - $lo_td)*1e12
  if span < 0.02
    break
  end
end

* injection stage delays at the threshold timing
let mid = ($lo_td + $hi_td)/2
set mid = "$&mid"
alterparam tda = $mid
reset
run
meas tran ta when v(a)=$&half rise=1
meas tran tj when v(j)=$&half rise=1
meas tran j_rise_ps trig v(j) val=0.14 rise=1 targ v(j) val=0.56 rise=1
meas tran a_rise_ps trig v(a) val=0.14 rise=1 targ v(a) val=0.56 rise=1
meas tran tfa when v(outa)=$&half fall=1 from=$&ta
meas tran tfj when v(outj)=$&half fall=1 from=$&tj
let da_ps = (tfa - ta)*1e12
let dj_ps = (tfj - tj)*1e12
let dj_minus_da_ps = dj_ps - da_ps
let j_rise_20_80_ps = j_rise_ps*1e12
let a_rise_20_80_ps = a_rise_ps*1e12

* theta: how far A must lead j for an even decision
let theta_ps = ($skew_early + $skew_late)/2*1e12
let delta_ps = theta_ps + dj_minus_da_ps
let resolve_early_ps = $tres_early
let resolve_late_ps = $tres_late
print j_rise_20_80_ps a_rise_20_80_ps da_ps dj_ps dj_minus_da_ps theta_ps delta_ps resolve_early_ps resolve_late_ps
.endc
.end
