window sweep of the reference edge about A in the core
* ════════════════════════════════════════════════════════════════════════════
*  window.sp              window capture sweep in the core
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice
.options method=trap

* ────────────────────────────────────────────────────────────────────────────
*  Run settings
* ────────────────────────────────────────────────────────────────────────────
* window.py sets the band, code and mode, the free-running time and the stop
* time, and rewrites the offset list of the foreach line below.
.param band=25
.param code=512
.param ds1=0
.param ds0=1
.param nmode=16
.param ftarget=4e9
.param tfree=8n
.param tstop=120n
.param maxstep=2p

.csparam nmode={nmode}
.csparam ftarget={ftarget}
.csparam tfree={tfree}
.csparam tstop={tstop}
.csparam maxstep={maxstep}

.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

* ────────────────────────────────────────────────────────────────────────────
*  Supply, reference and control pins
* ────────────────────────────────────────────────────────────────────────────
* The reference is a square wave from the start, so that the receiver's
* self-bias sits where it does in operation, and the control section moves
* its phase while the run is paused. inj_en starts far in the future.
vdd    vdd    0  {vdd}

vref   refsrc 0  pulse(0 {vdd} 0 20p 20p {0.5*nmode/ftarget-20p} {nmode/ftarget})
rref   refsrc refin 200

ven    ens    0  {vdd}
vinj   injs   0  pulse(0 {vdd} 1u 20p 20p 10u 20u)
vhold  holds  0  0
vdivh  divhs  0  pwl(0 {vdd} 1n {vdd} 1.02n 0)
vpdrst pdrs   0  pwl(0 {vdd} 2n {vdd} 2.02n 0)
vds1   ds1s   0  {ds1*vdd}
vds0   ds0s   0  {ds0*vdd}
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
*  Free run, then the events, each followed until the ring is back in phase
* ────────────────────────────────────────────────────────────────────────────
* Each injection sets the ring's phase, so the next window's A edge lies one
* measured period after the injected edge on out. An event's reference is
* placed from that prediction while the run is paused, and the offset
* actually met is measured afterwards from the waveforms. The windows after
* an event take the reference at its nominal place, on a grid where J rises
* with A, until J rises within 5 ps of A with noedge clear, six at most.
.control
save vdd xcore.p0 xcore.p4 xcore.tc xcore.j xcore.w xcore.timely ref q noedge tmo ckp ckn

* uic because the TSPC divider has no DC operating point
stop when time = $&tfree
tran 0.5p $&tstop 0 $&maxstep uic
let vd = v(vdd)[0]
let vmid = 0.5*vd
set vmid = "$&vmid"

* free period over eight A periods and the frequency check
* counted edges rather than a span, so that a ring far from ftarget reads
* right; eight periods, since the prescaler loads alternate edges
let tback = tfree - 4.5n
meas tran te when v(xcore.p4)=$vmid rise=1 from=$&tback
meas tran tl when v(xcore.p4)=$vmid rise=9 from=$&tback
let t0 = (tl - te)/8
let free_ghz = 1e-9/t0
echo "free_ghz = $&free_ghz"
echo "free_ui_ps = $&t0"

* the window A edge after a tc rise: first A rise after the first A fall
let ttc = -1
let tpf = -1
meas tran ttc when v(xcore.tc)=$vmid rise=LAST
let tback = ttc - t0
let tca = -1
meas tran tca when v(xcore.tc)=$vmid rise=LAST to=$&tback
if tca < 0
  echo "bench_error = 4"
  quit
end

* the divider's own ratio, so that a miscount shows and the windows still
* line up
let ndiv = floor((ttc - tca)/t0 + 0.5)
echo "divide_ratio = $&ndiv"
meas tran taf when v(xcore.p4)=$vmid fall=1 from=$&tca
meas tran tar when v(xcore.p4)=$vmid rise=1 from=$&taf
let phi = tar - tca
meas tran tpf when v(xcore.p0)=$vmid fall=1 from=$&tar
if tpf < 0
  echo "bench_error = 1"
  quit
end
let dfree = tpf - tar
echo "tc_to_a_ps = $&phi"
echo "a_to_out_free_ps = $&dfree"

* enable 3 UI after the last tc rise (tc is high for at most 2 UI) and
* predict the window of the next tc
let tnow = tfree
let ten = ttc + 3*t0
let tnext = ttc + ndiv*t0
if ten < tnow + 20p
  let ten = ten + ndiv*t0
  let tnext = tnext + ndiv*t0
end
alter @vinj[pulse] = [ 0 $&vd $&ten 20p 20p 10u 20u ]
echo "enable_time = $&ten"
let pred = tnext + phi
let period = ndiv*t0 - dfree
let tg = ndiv*t0
let grid = 0
let rxd = 20p
let tout = 0
let tr = -1
let xc = 0
let k = 0
let failed = 0

* The first offset must be 0: its window gives xc, the offset at which J
* rises with A, and the next one, at xc, the grid's period. An offset above
* 50 is a fine step about xc, coded as 100 + step, and 9 marks a window
* with no reference edge.
foreach off 0 0.08 0.2 0.3 -0.3 -0.6 9
  if failed = 1
    break
  end
  let nominal = 0
  repeat 7
    let absent = 0
    if nominal = 0
      let offv = $off
      if offv > 50
        let offv = xc + offv - 100
      else
        if offv > 5
          let absent = 1
        end
      end
      let td = pred + offv*t0 - rxd
      if absent = 1
        let td = 1u
      end
    else
      let td = grid
      if k = 1
        let td = pred + xc*t0 - rxd
      end
    end

    * one period back, so that ref keeps its square wave and its phase
    let tdp = td - tg
    let pw = 0.5*tg - 20p
    alter @vref[pulse] = [ 0 $&vd $&tdp 20p 20p $&pw $&tg ]
    let tstp = pred + 1.6*t0
    let tnow = time[length(time)-1]
    if tstp < tnow + 10p
      echo "bench_error = 3"
      let failed = 1
      break
    end
    * a stop on equal time can be stepped over after the alter, so the old
    * stop is deleted and the new one waits for the first step past tstp
    delete all
    stop when time > $&tstp
    resume

    * the window just run, from A's predicted rise; a failed measure would
    * fail the run, so every edge is looked for where it must lie
    let tto = pred + 0.5*t0
    meas tran ta when v(xcore.p4)=$vmid rise=LAST to=$&tto
    if ta < pred - 0.5*t0
      echo "bench_error = 2"
      let failed = 1
      break
    end
    let tfrom = ta - 0.75*t0
    meas tran tof when v(xcore.p0)=$vmid fall=1 from=$&tfrom
    meas tran tjf when v(xcore.j)=$vmid fall=LAST
    meas tran tjr when v(xcore.j)=$vmid rise=LAST
    let opened = 0
    if tjf > ta - t0
      if tjr > tjf
        let opened = 1
      end
    end
    if absent = 0
      let tfrom = td - 1p
      meas tran tr when v(ref)=$vmid rise=1 from=$&tfrom
      let rxd = tr - td
    end
    if k = 0
      if opened = 1
        if tjr > tr
          let xc = (tr - tjr)/t0
        end
      end
    end

    * back in phase
    let back = 0
    if opened = 1
      if abs(tjr - ta) <= 5p
        let tne = tjr + 0.8*t0
        let tnow = time[length(time)-1]
        if tne > tnow
          let tne = tnow
        end
        meas tran vne find v(noedge) at=$&tne
        if vne < vmid
          let back = 1
        end
      end
    end

    * the grid from the window at xc: the ring's period from out to A, and
    * the reference to out delay there
    if k = 1
      let period = ta - tout
      let grid = tof + period + xc*t0 - rxd
      let tg = grid - td
    end
    if k > 1
      let grid = grid + tg
    end

    echo "cycle_$&k = $&nominal $off $&opened $&tjf $&tjr $&ta $&tof $&td $&rxd $&back"
    let tout = tof
    let pred = tout + period
    let k = k + 1
    if nominal = 1
      if back = 1
        break
      end
    end
    let nominal = 1
  end
end

wrdata window_waves.txt v(xcore.p0) v(xcore.p4) v(xcore.tc) v(xcore.j) v(xcore.w) v(xcore.timely) v(ref) v(q) v(noedge) v(tmo) v(ckp) v(ckn)
echo "cycles_run = $&k"
.endc
.end
