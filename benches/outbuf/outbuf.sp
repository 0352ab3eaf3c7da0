txc_outbuf testbench on a five-stage ring at three speeds
* ════════════════════════════════════════════════════════════════════════════
*  outbuf.sp              output buffer duty, skew and power
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice

.param cnode=2.58f

.options method=trap
vdd   vdd   0  {vdd}
vbuf  vddb  0  {vdd}

* ── stand-in bias ─────────────────────────────────────────────────────────
ibn   vdd   vbn  20u
Ndn   vbn   vbn  0    0    nmos_rvt l=40n nfin=2 m=2
Nmir  vbp   vbn  0    0    nmos_rvt l=40n nfin=2 m=2
Ndp   vbp   vbp  vdd  vdd  pmos_rvt l=40n nfin=2 m=2

* ── ring ──────────────────────────────────────────────────────────────────
X0    p4   p0   vbn  vbp  vdd  0  txc_stage
X1    p0   p1   vbn  vbp  vdd  0  txc_stage
X2    p1   p2   vbn  vbp  vdd  0  txc_stage
X3    p2   p3   vbn  vbp  vdd  0  txc_stage
X4    p3   p4   vbn  vbp  vdd  0  txc_stage

C0    p0   0    {cscale*cnode + wire*1f}
C1    p1   0    {cscale*cnode + wire*1f}
C2    p2   0    {cscale*cnode + wire*1f}
C3    p3   0    {cscale*cnode + wire*1f}
C4    p4   0    {cscale*cnode + wire*1f}

* Dummy buffers give p0, p3 and p4 the same gate load as the two taps.
Xd03  p0   p3   dp0  dn0  vdd  0  txc_outbuf
Xd4   p4   0    dp1  dn1  vdd  0  txc_outbuf

* ── buffer and its loads ──────────────────────────────────────────────────
Xbuf  p1   p2   ckp  ckn  vddb 0  txc_outbuf
Xlp   ckp  vdd  0    lp   INVx8_ASAP7_75t_R
Xln   ckn  vdd  0    ln   INVx8_ASAP7_75t_R
Cwp   ckp  0    {wire*10f}
Cwn   ckn  0    {wire*10f}

.ic v(p0)=0

.control
let k = 0
while k < 3
  if k = 0
    alterparam cnode = 3.27f
    set speed = f35
  end
  if k = 1
    alterparam cnode = 2.58f
    set speed = f40
  end
  if k = 2
    alterparam cnode = 2.04f
    set speed = f45
  end
  reset
  tran 1p 12n

* ── ten periods after start-up ─────────────────────────────────────────────
  let vmid = v(vdd)[0]/2
  let v20  = 0.2*v(vdd)[0]
  let v80  = 0.8*v(vdd)[0]
  meas tran tfirst when v(ckp)=$&vmid rise=15 > /dev/null
  meas tran tlast  when v(ckp)=$&vmid rise=25 > /dev/null
  let period = (tlast - tfirst)/10

* ── duty and crossing skew, summed per period ─────────────────────────────
  let highp = 0
  let highn = 0
  let hightap = 0
  let skewr = 0
  let skewf = 0
  let n = 0
  while n < 10
    let r = 15 + n
    meas tran rp  when v(ckp)=$&vmid rise=$&r > /dev/null
    meas tran fp  when v(ckp)=$&vmid fall=1 td=$&rp > /dev/null
    let tstart = rp - period/4
    meas tran fn  when v(ckn)=$&vmid fall=1 td=$&tstart > /dev/null
    let tstart = fp - period/4
    meas tran rn  when v(ckn)=$&vmid rise=1 td=$&tstart > /dev/null
    meas tran fn2 when v(ckn)=$&vmid fall=1 td=$&rn > /dev/null
    meas tran rt  when v(p1)=$&vmid rise=1 td=$&tstart > /dev/null
    meas tran ft  when v(p1)=$&vmid fall=1 td=$&rt > /dev/null
    let highp   = highp + fp - rp
    let highn   = highn + fn2 - rn
    let hightap = hightap + ft - rt
    let skewr   = skewr + rp - fn
    let skewf   = skewf + fp - rn
    let n = n + 1
  end

* ── edges and power ───────────────────────────────────────────────────────
  let tstart = tfirst - period/4
  meas tran r20 when v(ckp)=$&v20 rise=1 td=$&tstart > /dev/null
  meas tran r80 when v(ckp)=$&v80 rise=1 td=$&tstart > /dev/null
  meas tran f80 when v(ckp)=$&v80 fall=1 td=$&tfirst > /dev/null
  meas tran f20 when v(ckp)=$&v20 fall=1 td=$&f80 > /dev/null
  meas tran t20 when v(p1)=$&v20 rise=1 td=$&tstart > /dev/null
  meas tran t80 when v(p1)=$&v80 rise=1 td=$&t20 > /dev/null
  meas tran ibuf avg i(vbuf) from=$&tfirst to=$&tlast > /dev/null

  let freq_ghz     = 1e-9/period
  let tap_rise_ps  = 1e12*(t80 - t20)
  let duty_p1      = 100*hightap/(10*period)
  let duty_ckp     = 100*highp/(10*period)
  let duty_ckn     = 100*highn/(10*period)
  let skew_rise_ps = 1e12*skewr/10
  let skew_fall_ps = 1e12*skewf/10
  let rise_ps      = 1e12*(r80 - r20)
  let fall_ps      = 1e12*(f20 - f80)
  let power_uw     = -1e6*ibuf*v(vdd)[0]
  echo "freq_ghz_$speed = $&freq_ghz"
  echo "tap_rise_ps_$speed = $&tap_rise_ps"
  echo "duty_p1_$speed = $&duty_p1"
  echo "duty_ckp_$speed = $&duty_ckp"
  echo "duty_ckn_$speed = $&duty_ckn"
  echo "skew_rise_ps_$speed = $&skew_rise_ps"
  echo "skew_fall_ps_$speed = $&skew_fall_ps"
  echo "rise_ps_$speed = $&rise_ps"
  echo "fall_ps_$speed = $&fall_ps"
  echo "power_uw_$speed = $&power_uw"
  let k = k + 1
end
.endc
.end
