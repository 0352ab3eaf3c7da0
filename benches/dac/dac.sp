txc_finedac testbench: transfer on the real bias
* ════════════════════════════════════════════════════════════════════════════
*  dac.sp                 fine DAC transfer and major carries
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice

.param code=0
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

vdd    vdd    0  {vdd}
ven    enx    0  {vdd}
Ren    enx    en 1k

* ── bias and DAC ──────────────────────────────────────────────────────────
Xbias  en vbn vbp vdd 0                          txc_bias
Xdac   f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0    txc_finedac
Cvbp   vbp    0  {wire*1f}
Cvbn   vbn    0  {wire*1f}

* ── code bits ─────────────────────────────────────────────────────────────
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
Xf1    f1  vdd 0  bitdrv val={bit(code,1)}
Xf0    f0  vdd 0  bitdrv val={bit(code,0)}

.control
save all @r.xdac.ro[i] @r.xbias.rset[i]
set codes = ( 0 127 128 255 256 511 512 767 768 1023 )

* ── one operating point per code ──────────────────────────────────────────
* The strap Ro carries the DAC current from the ladder into vbp, so the
* current drawn from vbp is its negative.
foreach c $codes
  alterparam code=$c
  reset
  op
  let idraw = -@r.xdac.ro[i]
  let icore = @r.xbias.rset[i]
  let vbias = v(vbp)
  set i$c = "$&idraw"
  set core$c = "$&icore"
  set vbp$c = "$&vbias"
  let dac_ua = 1e6*idraw
  echo "dac_c{$c}_ua = $&dac_ua"
end

* ── figures ───────────────────────────────────────────────────────────────
let lsb      = ($i1023 - $i0)/1023
let lsb_na   = 1e9*lsb
let dnl_127  = ($i128 - $i127)/lsb - 1
let dnl_255  = ($i256 - $i255)/lsb - 1
let dnl_511  = ($i512 - $i511)/lsb - 1
let dnl_767  = ($i768 - $i767)/lsb - 1
let core_ua  = 1e6*$core512
let span_pct = 100*($i1023 - $i0)/$core512
let vbp0_mv  = 1e3*$vbp0
let vbp1023_mv = 1e3*$vbp1023
echo "lsb_na = $&lsb_na"
echo "dnl_127_lsb = $&dnl_127"
echo "dnl_255_lsb = $&dnl_255"
echo "dnl_511_lsb = $&dnl_511"
echo "dnl_767_lsb = $&dnl_767"
echo "core_ua = $&core_ua"
echo "span_pct = $&span_pct"
echo "vbp_c0_mv = $&vbp0_mv"
echo "vbp_c1023_mv = $&vbp1023_mv"
.endc
.end
