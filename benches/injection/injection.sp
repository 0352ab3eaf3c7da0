core injection transfer, one window at a set reference offset
* ════════════════════════════════════════════════════════════════════════════
*  injection.sp           injection transfer of the whole core
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice

.options method=trap

* ────────────────────────────────────────────────────────────────────────────
*  Run settings
* ────────────────────────────────────────────────────────────────────────────
* With inject=0 the ring runs free and the deck times the window edge and the
* receiver. run.py then sets inject=1 with the free-running edge time (tafree)
* and ring period (ui), and moves tdel to place the reference. Band 23 at
* code 371 puts the ring within 1 % of 4.0 GHz at tt with every core load.
.param band=23
.param code=371
.param inject=0
.param tdel=1.25n
.param tafree=9.3n
.param ui=250p
.param tstop=11.2n

.csparam inject={inject}
.csparam tafree={tafree}
.csparam ui={ui}
.csparam tstop={tstop}

.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

* ────────────────────────────────────────────────────────────────────────────
*  Supply, reference and control pins
* ────────────────────────────────────────────────────────────────────────────
vdd    vdd    0  {vdd}

vref   refsrc 0  pulse(0 {vdd} {tdel} 20p 20p 1.98n 4n)
rref   refsrc refin 200

* Injection is enabled for the one window that opens about 0.4 UI before
* tafree, and cleared again before the next one.
ven    ens    0  {vdd}
vinj   injs   0  pwl(0 0 {tafree-2n} 0 {tafree-2n+20p} {inject*vdd}
+                    {tafree+1.3n} {inject*vdd} {tafree+1.3n+20p} 0)
vhold  holds  0  0
vdivh  divhs  0  pwl(0 {vdd} 1n {vdd} 1.02n 0)
vpdrst pdrs   0  pwl(0 {vdd} 2n {vdd} 2.02n 0)
vds1   ds1s   0  0
vds0   ds0s   0  {vdd}
ren    ens    en      1k
rinj   injs   inj_en  1k
rhold  holds  hold    1k
rdivh  divhs  divhold 1k
rpdrst pdrs   pdrst   1k
rds1   ds1s   divsel1 1k
rds0   ds0s   divsel0 1k

* ────────────────────────────────────────────────────────────────────────────
*  Fine code and band, static through 1 kohm
* ────────────────────────────────────────────────────────────────────────────
.subckt bitdrv out vdd vss val=0
vs     in     vss  {val*vdd}
rs     in     out  1k
.ends bitdrv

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
Xb6    b6  vdd 0  bitdrv val={bit(band,6)}
Xb5    b5  vdd 0  bitdrv val={bit(band,5)}
Xb4    b4  vdd 0  bitdrv val={bit(band,4)}
Xb3    b3  vdd 0  bitdrv val={bit(band,3)}
Xb2    b2  vdd 0  bitdrv val={bit(band,2)}
Xb1    b1  vdd 0  bitdrv val={bit(band,1)}
Xb0    b0  vdd 0  bitdrv val={bit(band,0)}

* ────────────────────────────────────────────────────────────────────────────
*  Core and its loads
* ────────────────────────────────────────────────────────────────────────────
Xcore  refin en divhold inj_en hold pdrst f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+      b6 b5 b4 b3 b2 b1 b0 divsel1 divsel0 ckp ckn ref q noedge tmo fdiv vdd 0 txc_core

Xlp    ckp    vdd 0 ckpl  INVx8_ASAP7_75t_R
Xln    ckn    vdd 0 cknl  INVx8_ASAP7_75t_R
Cckp   ckp    0  {wire*10f}
Cckn   ckn    0  {wire*10f}
Xlr    ref    vdd 0 refl  BUFx2_ASAP7_75t_R
Xlq    q      vdd 0 ql    BUFx2_ASAP7_75t_R
Xle    noedge vdd 0 nel   BUFx2_ASAP7_75t_R
Xlf    fdiv   vdd 0 fdivl BUFx2_ASAP7_75t_R

.ic v(xcore.p0)=0 v(xcore.p1)={vdd} v(xcore.p2)=0 v(xcore.p3)={vdd}

* ────────────────────────────────────────────────────────────────────────────
*  Run and measures
* ────────────────────────────────────────────────────────────────────────────
.control
save vdd xcore.p0 xcore.p4 xcore.tc xcore.j xcore.w refin ref q noedge

* uic because the TSPC divider has no DC operating point
tran 0.5p $&tstop 0 1p uic

let vmid = 0.5*v(vdd)[0]
set vmid = "$&vmid"

* free-running window edge, the first A rise after the window opens on the
* second tc pulse
meas tran ttc   when v(xcore.tc)=$vmid rise=2
meas tran topen when v(xcore.p0)=$vmid rise=1 td=ttc
meas tran ta    when v(xcore.p4)=$vmid rise=1 td=topen
let tback = ta - 3.3n
meas tran ta0   when v(xcore.p4)=$vmid rise=1  td=tback
meas tran ta12  when v(xcore.p4)=$vmid rise=13 td=tback
let period_ps = 1e12*(ta12 - ta0)/12
let freq_ghz  = 1e3/period_ps
let ta_ns     = 1e9*ta

* reference edge nearest A
let tnear = ta - 2n
meas tran tin  when v(refin)=$vmid rise=1 td=tnear
meas tran tref when v(ref)=$vmid rise=1 td=tnear
let rx_ps  = 1e12*(tref - tin)
let ref_ns = 1e9*tref

if inject = 0
  echo "freq_ghz = $&freq_ghz"
  echo "period_ps = $&period_ps"
  echo "ta_ns = $&ta_ns"
  echo "ref_ns = $&ref_ns"
  echo "rx_ps = $&rx_ps"
else
  * p0 rises 0.4 UI before A and falls 0.1 UI after it when free
  let tlow = tafree - 0.6*ui
  meas tran tp0r when v(xcore.p0)=$vmid rise=1 td=tlow
  meas tran tp0f when v(xcore.p0)=$vmid fall=1 td=tlow
  meas tran tw   when v(xcore.w)=$vmid rise=1 td=tlow
  meas tran twf  when v(xcore.w)=$vmid fall=1 td=tlow

  * j stays high when a reference that is already high meets the open
  let tend = tafree + ui
  meas tran jmin min v(xcore.j) from=$&tlow to=$&tend
  let jlow = jmin lt vmid
  let j_rise_ns = 0
  let j_fall_ns = 0
  if jlow
    meas tran tjf when v(xcore.j)=$vmid fall=1 td=tlow
    meas tran tjr when v(xcore.j)=$vmid rise=1 td=tjf
    let j_fall_ns = 1e9*tjf
    let j_rise_ns = 1e9*tjr
  end

  let tread = tafree + 1.2n
  meas tran qv  find v(q)      at=$&tread
  meas tran nev find v(noedge) at=$&tread

  let x_ui        = (tref - tafree)/ui
  let edge_ui     = (tp0f - tafree)/ui
  let edge_ref_ps = 1e12*(tp0f - tref)
  let a_shift_ps  = 1e12*(ta - tafree)
  let q_bit       = qv gt vmid
  let noedge_bit  = nev gt vmid
  let p0_rise_ns  = 1e9*tp0r
  let p0_fall_ns  = 1e9*tp0f
  let w_rise_ns   = 1e9*tw
  let w_fall_ns   = 1e9*twf
  echo "x_ui = $&x_ui"
  echo "edge_ui = $&edge_ui"
  echo "edge_ref_ps = $&edge_ref_ps"
  echo "a_shift_ps = $&a_shift_ps"
  echo "q = $&q_bit"
  echo "noedge = $&noedge_bit"
  echo "j_low = $&jlow"
  echo "ref_ns = $&ref_ns"
  echo "p0_rise_ns = $&p0_rise_ns"
  echo "p0_fall_ns = $&p0_fall_ns"
  echo "w_rise_ns = $&w_rise_ns"
  echo "w_fall_ns = $&w_fall_ns"
  echo "j_fall_ns = $&j_fall_ns"
  echo "j_rise_ns = $&j_rise_ns"
end
.endc
.end
