bias start-up: I0 from all nodes at 0 V with en rising at 10 ns
* ════════════════════════════════════════════════════════════════════════════
*  biasstart.sp           bias start-up with the fine DAC
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice

.options method=trap
vdd    vdd    0  {vdd}
ven    en     0  pwl(0 0 10n 0 10.02n {vdd})

* ────────────────────────────────────────────────────────────────────────────
*  Bias and DAC at mid code, ring gates as lumped loads
* ────────────────────────────────────────────────────────────────────────────
Xbias  en vbn vbp vdd 0                              txc_bias
Xdac   f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0       txc_finedac
vf9    f9     0  {vdd}
vf8    f8     0  0
vf7    f7     0  0
vf6    f6     0  0
vf5    f5     0  0
vf4    f4     0  0
vf3    f3     0  0
vf2    f2     0  0
vf1    f1     0  0
vf0    f0     0  0
Cn     vbn    0  100f
Cp     vbp    0  100f

* core current of the bias, across its set resistor
Bi0    i0mon  0  v={v(xbias.s)/(rscale*3.9k)}

.control
tran 5p 300n uic
meas tran ioff find v(i0mon) at=9n
meas tran i20 find v(i0mon) at=20n
meas tran ifinal find v(i0mon) at=300n
let off_ua = ioff*1e6
let settled_pct = 100*(i20/ifinal - 1)
let final_ua = ifinal*1e6
echo "i0_off_ua = $&off_ua"
echo "i0_final_ua = $&final_ua"
echo "i0_10ns_after_en_pct = $&settled_pct"
.endc
.end
