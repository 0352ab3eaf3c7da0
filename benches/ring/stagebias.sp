stage bias: starving current of one ring stage against the fine code
* ════════════════════════════════════════════════════════════════════════════
*  stagebias.sp           starving current and bias levels
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice

.param code=512
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

.options method=trap
vdd    vdd    0  {vdd}
ven    en     0  {vdd}

* ────────────────────────────────────────────────────────────────────────────
*  Bias and DAC, code bits static
* ────────────────────────────────────────────────────────────────────────────
Xbias  en vbn vbp vdd 0                              txc_bias
Xdac   f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0       txc_finedac
vf9    f9     0  {bit(code,9)*vdd}
vf8    f8     0  {bit(code,8)*vdd}
vf7    f7     0  {bit(code,7)*vdd}
vf6    f6     0  {bit(code,6)*vdd}
vf5    f5     0  {bit(code,5)*vdd}
vf4    f4     0  {bit(code,4)*vdd}
vf3    f3     0  {bit(code,3)*vdd}
vf2    f2     0  {bit(code,2)*vdd}
vf1    f1     0  {bit(code,1)*vdd}
vf0    f0     0  {bit(code,0)*vdd}

* ────────────────────────────────────────────────────────────────────────────
*  Two stages with their outputs held at mid-supply
* ────────────────────────────────────────────────────────────────────────────
* The input high turns on the nmos side only, so the source holding the
* output carries that side's starving current, and the input low the pmos
* side's.
vhi    hi     0  {vdd}
vlo    lo     0  0
Xn     hi     on     vbn vbp vdd 0  txc_stage
Xp     lo     op     vbn vbp vdd 0  txc_stage
von    on     0  {vdd/2}
vop    op     0  {vdd/2}

* core current of the bias, across its set resistor
Bi0    i0mon  0  v={v(xbias.s)/(rscale*3.9k)}

.control
op
let in_ua = -i(von)*1e6
let ip_ua = i(vop)*1e6
let i0_ua = v(i0mon)*1e6
print v(vbn) v(vbp) in_ua ip_ua i0_ua
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "istage_n_ua = $&in_ua"
echo "istage_p_ua = $&ip_ua"
echo "i0_ua = $&i0_ua"
.endc
.end
