beh_ring frequency and edge testbench
* ════════════════════════════════════════════════════════════════════════════
*  ring_tb.sp             beh_ring tuning curve and edges
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include ring.sp

.param f0    = 4g
.param gain  = 2g
.param vnom  = 0.35

vdd   vdd   0  {vdd}
vw    w     0  0
vj    j     0  {vdd}
vctl  vctl  0  {vnom}

Xring p0 p1 p2 p3 p4 w j vctl vdd 0 beh_ring f0={f0} gain={gain} vnom={vnom}

* tap loads
Cp0   p0  0  {wire*1f}
Cp1   p1  0  {wire*1f}
Cp2   p2  0  {wire*1f}
Cp3   p3  0  {wire*1f}
Cp4   p4  0  {wire*1f}

.options method=trap
.tran 1p 5n 0 1p uic

.meas tran rise2080    trig v(p4) val={0.2*vdd} rise=10 targ v(p4) val={0.8*vdd} rise=10
.meas tran fall8020    trig v(p4) val={0.8*vdd} fall=10 targ v(p4) val={0.2*vdd} fall=10
.meas tran stage_delay trig v(p3) val={vdd/2}   fall=10 targ v(p4) val={vdd/2}   rise=10
.meas tran swing_max   max v(p4) from=2n to=5n
.meas tran swing_min   min v(p4) from=2n to=5n

* ── Tuning curve ────────────────────────────────────────────────────────────
.control
run
meas tran period trig v(p4) val=0.35 rise=5 targ v(p4) val=0.35 rise=15
let freq_nom   = 10/period
let freq_error = freq_nom/4g - 1
print freq_nom freq_error
set freq_nom = $&freq_nom

alter vctl dc = 0.40
run
meas tran period trig v(p4) val=0.35 rise=5 targ v(p4) val=0.35 rise=15
let gain_up = (10/period - $freq_nom)/0.05
print gain_up

alter vctl dc = 0.30
run
meas tran period trig v(p4) val=0.35 rise=5 targ v(p4) val=0.35 rise=15
let gain_down = ($freq_nom - 10/period)/0.05
print gain_down
.endc
.end
