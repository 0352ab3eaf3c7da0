txc_refrx testbench with square and sine reference inputs
* ════════════════════════════════════════════════════════════════════════════
*  refrx.sp               reference receiver edges, duty, delay and power
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice

.options method=trap
vdd   vdd   0  {vdd}

* ── square input, 100 ps edges through 200 ohm ────────────────────────────
vsq   sq    0      pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rsq   sq    insq   200
Cwsq  insq  0      {wire*1f}
vddsq vddsq 0      {vdd}
Xsq   insq  refsq  vddsq 0 txc_refrx
Xlsq  refsq vdd    0     outsq window_gate
Cosq  refsq 0      {wire*1f}

* ── sine input, 0.3 V about mid-supply through 200 ohm ────────────────────
vsn   sn    0      sin({vdd/2} 0.3 250meg 1n) ac 1
Rsn   sn    insn   200
Cwsn  insn  0      {wire*1f}
vddsn vddsn 0      {vdd}
Xsn   insn  refsn  vddsn 0 txc_refrx
Xlsn  refsn vdd    0     outsn window_gate
Cosn  refsn 0      {wire*1f}

* ── window ref input as the load ──────────────────────────────────────────
.subckt window_gate a vdd vss y
Np  y a vdd vdd pmos_rvt l=20n nfin=2
Nn  y a vss vss nmos_rvt l=20n nfin=2
.ends window_gate

.control
* ── noise at the first-stage output, self-biased point ───────────────────
* Added jitter is estimated as the rms noise at y over the slope of y at its
* crossing in the transient below.
noise v(xsn.y) vsn dec 20 10k 50g
setplot noise2
let sigma_y = onoise_total

* ── idle supply power, refin at rest ──────────────────────────────────────
op
let idle_uw = -1e6*i(vddsn)*v(vdd)
echo "power_uw_idle = $&idle_uw"

* ── transient, last ten periods of 160 ns ─────────────────────────────────
tran 1p 160n
let vmid = v(vdd)[0]/2
let v20  = 0.2*v(vdd)[0]
let v80  = 0.8*v(vdd)[0]
let ysq  = v(xsq.y)
let ysn  = v(xsn.y)
let dysq = deriv(ysq)
let dysn = deriv(ysn)

foreach input sq sn
  meas tran tfirst when v(ref$input)=$&vmid rise=28 > /dev/null
  meas tran tlast  when v(ref$input)=$&vmid rise=38 > /dev/null
  let period = (tlast - tfirst)/10
  let high = 0
  let n = 0
  while n < 10
    let r = 28 + n
    meas tran rr when v(ref$input)=$&vmid rise=$&r > /dev/null
    meas tran ff when v(ref$input)=$&vmid fall=1 td=$&rr > /dev/null
    let high = high + ff - rr
    let n = n + 1
  end
  let tback = tfirst - period/4
  meas tran tr20 when v(ref$input)=$&v20 rise=1 td=$&tback > /dev/null
  meas tran tr80 when v(ref$input)=$&v80 rise=1 td=$&tback > /dev/null
  meas tran tf80 when v(ref$input)=$&v80 fall=1 td=$&tfirst > /dev/null
  meas tran tf20 when v(ref$input)=$&v20 fall=1 td=$&tf80 > /dev/null
  meas tran tin  when v(in$input)=$&vmid rise=1 td=$&tback > /dev/null
  let tearly = tin - period/4
  meas tran tout when v(ref$input)=$&vmid rise=1 td=$&tearly > /dev/null
  meas tran ty   when y$input=$&vmid fall=1 td=$&tin > /dev/null
  meas tran slope find dy$input at=$&ty > /dev/null
  meas tran irx avg i(vdd$input) from=$&tfirst to=$&tlast > /dev/null

  let rise_ps   = 1e12*(tr80 - tr20)
  let fall_ps   = 1e12*(tf20 - tf80)
  let duty      = 100*high/(10*period)
  let delay_ps  = 1e12*(tout - tin)
  let power_uw  = -1e6*irx*v(vdd)[0]
  let jitter_fs = 1e15*noise2.sigma_y/abs(slope)
  echo "rise_ps_$input = $&rise_ps"
  echo "fall_ps_$input = $&fall_ps"
  echo "duty_$input = $&duty"
  echo "delay_ps_$input = $&delay_ps"
  echo "power_uw_$input = $&power_uw"
  echo "jitter_fs_$input = $&jitter_fs"
end
let noise_uv = 1e6*noise2.sigma_y
echo "noise_uv_y = $&noise_uv"
.endc
.end
