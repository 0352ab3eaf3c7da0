txc_bias testbench: start-up, ripple and power with the ring running
* ════════════════════════════════════════════════════════════════════════════
*  bias.sp                bias start-up, ripple and power
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice

.param band=27 code=400
.param ten=10n tdither=60n
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

.options method=trap
vdd    vdd    0  {vdd}

* The bias has its own supply. Its power includes the DAC ladder current,
* which flows through the vbp diode.
vbias  vddb   0  {vdd}

* ── enable ───────────────────────────────────────────────────────────────
ven    enx    0  pwl(0 0 {ten} 0 {ten+20p} {vdd})
Ren    enx    en 1k

* ── bias, DAC and ring ────────────────────────────────────────────────────
Xbias  en vbn vbp vddb 0                             txc_bias
Xdac   f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0       txc_finedac
Xring  p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd 0 txc_ring
Cvbp   vbp    0  {wire*1f}
Cvbn   vbn    0  {wire*1f}

* ── static code and band bits ─────────────────────────────────────────────
.subckt bitdrv out vdd vss val=0
vs     in     vss {val*vdd}
rs     in     out 1k
.ends
Xf9    f9  vdd 0  bitdrv val={bit(code,9)}
Xf8    f8  vdd 0  bitdrv val={bit(code,8)}
Xf7    f7  vdd 0  bitdrv val={bit(code,7)}
Xf6    f6  vdd 0  bitdrv val={bit(code,6)}
Xf5    f5  vdd 0  bitdrv val={bit(code,5)}
Xf4    f4  vdd 0  bitdrv val={bit(code,4)}
Xf3    f3  vdd 0  bitdrv val={bit(code,3)}
Xf2    f2  vdd 0  bitdrv val={bit(code,2)}
Xg6    b6  vdd 0  bitdrv val={bit(band,6)}
Xg5    b5  vdd 0  bitdrv val={bit(band,5)}
Xg4    b4  vdd 0  bitdrv val={bit(band,4)}
Xg3    b3  vdd 0  bitdrv val={bit(band,3)}
Xg2    b2  vdd 0  bitdrv val={bit(band,2)}
Xg1    b1  vdd 0  bitdrv val={bit(band,1)}
Xg0    b0  vdd 0  bitdrv val={bit(band,0)}

* ── dither on f1 and f0 ───────────────────────────────────────────────────
* Codes 400 and 403 alternate at 250 MHz from tdither, through the kit
* buffer that drives the DAC in the loop.
vd     dx     0  pulse(0 {vdd} {tdither} 20p 20p {2n-20p} 4n)
Rd     dx     di 1k
Xbf1   di     vdd 0  f1  BUFx2_ASAP7_75t_R
Xbf0   di     vdd 0  f0  BUFx2_ASAP7_75t_R

* ── injection off ─────────────────────────────────────────────────────────
Xw     w   vdd 0  bitdrv val=0
Xj     j   vdd 0  bitdrv val=1

.control
save all @r.xbias.rset[i] @r.xdac.ro[i]
tran 1p 100n uic

* ── ring running, static code ─────────────────────────────────────────────
meas tran vbn_final avg v(vbn) from=30n to=60n
meas tran vbp_final avg v(vbp) from=30n to=60n
meas tran ppn       pp  v(vbn) from=30n to=60n
meas tran ppp       pp  v(vbp) from=30n to=60n
meas tran i0        avg @r.xbias.rset[i] from=30n to=60n
meas tran idac      avg @r.xdac.ro[i]    from=30n to=60n
meas tran ibias     avg i(vbias)         from=30n to=60n
let vmid = v(vdd)[0]/2
meas tran fa when v(p4)=$&vmid rise=1  td=40n
meas tran fb when v(p4)=$&vmid rise=41 td=40n

* ── code dither ───────────────────────────────────────────────────────────
meas tran ppn_d     pp  v(vbn) from=72n to=100n
meas tran ppp_d     pp  v(vbp) from=72n to=100n

let vbn_mv        = 1e3*vbn_final
let vbp_mv        = 1e3*vbp_final
let core_ua       = 1e6*i0
let dac_ua        = -1e6*idac
let ring_ghz      = 40/(fb - fa)/1e9
let ripple_vbn_mv = 1e3*ppn
let ripple_vbp_mv = 1e3*ppp
let dither_vbn_mv = 1e3*ppn_d
let dither_vbp_mv = 1e3*ppp_d
let power_uw      = -1e6*ibias*v(vdd)[0]
echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
echo "core_ua = $&core_ua"
echo "dac_ua = $&dac_ua"
echo "ring_ghz = $&ring_ghz"
echo "ripple_vbn_mv = $&ripple_vbn_mv"
echo "ripple_vbp_mv = $&ripple_vbp_mv"
echo "dither_vbn_mv = $&dither_vbn_mv"
echo "dither_vbp_mv = $&dither_vbp_mv"
echo "power_uw = $&power_uw"
let period = (fb - fa)/40
set vbnf = "$&vbn_final"
set vbpf = "$&vbp_final"
set period = "$&period"

* ── uniform copy ──────────────────────────────────────────────────────────
linearize v(vbn) v(vbp)
let dt   = time[1] - time[0]
let last = length(time) - 1

* Settling is judged on the average over one ring period, because the ring's
* own ripple on vbp is larger than 1 % of its value.
let nav  = floor($period/dt + 0.5)
let top  = last - nav
let cnt  = vector(length(time)) + 1
let sumn = avg(v(vbn))*cnt
let sump = avg(v(vbp))*cnt
let avgn = (sumn[nav,last] - sumn[0,top])/nav
let avgp = (sump[nav,last] - sump[0,top])/nav
let tmid = time[nav,last] - nav*dt/2
let early = tmid lt 60n
let outn = abs(avgn - $vbnf) gt 0.01*$vbnf
let outp = abs(avgp - $vbpf) gt 0.01*$vbpf
let settle_vbn_ns = 1e9*(vecmax(outn*early*tmid) - 10n)
let settle_vbp_ns = 1e9*(vecmax(outp*early*tmid) - 10n)

* 250 MHz component over seven reference periods, static and dithered
let k0 = floor((31n - time[0])/dt)
let k1 = k0 + floor(28n/dt) - 1
let w  = 2*pi*250e6*time[k0,k1]
let sn = v(vbn)[k0,k1]
let sp = v(vbp)[k0,k1]
let tone_static_vbn_mv = 2e3*sqrt(mean(sn*cos(w))^2 + mean(sn*sin(w))^2)
let tone_static_vbp_mv = 2e3*sqrt(mean(sp*cos(w))^2 + mean(sp*sin(w))^2)
let k0 = floor((72n - time[0])/dt)
let k1 = k0 + floor(28n/dt) - 1
let w  = 2*pi*250e6*time[k0,k1]
let sn = v(vbn)[k0,k1]
let sp = v(vbp)[k0,k1]
let tone_vbn_mv = 2e3*sqrt(mean(sn*cos(w))^2 + mean(sn*sin(w))^2)
let tone_vbp_mv = 2e3*sqrt(mean(sp*cos(w))^2 + mean(sp*sin(w))^2)
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbp_ns = $&settle_vbp_ns"
echo "tone_static_vbn_mv = $&tone_static_vbn_mv"
echo "tone_static_vbp_mv = $&tone_static_vbp_mv"
echo "tone_vbn_mv = $&tone_vbn_mv"
echo "tone_vbp_mv = $&tone_vbp_mv"
.endc
.end
