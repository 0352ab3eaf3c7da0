ring bench: frequency against band and fine code inside txc_core
* ════════════════════════════════════════════════════════════════════════════
*  ring.sp                ring tuning inside the core
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice

.param band=0 code=512 divsel=1
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

.options method=trap
vdd    vdd    0  {vdd}

* ────────────────────────────────────────────────────────────────────────────
*  Static controls through 1 kohm
* ────────────────────────────────────────────────────────────────────────────
* The reference is held low and inj_en is low, so the window stays idle and
* the ring runs free with every tap load in place.
.subckt bitdrv out vdd vss val=0
vs     in     vss {val*vdd}
rs     in     out 1k
.ends
Xrefin refin  vdd 0  bitdrv val=0
Xen    en     vdd 0  bitdrv val=1
Xdh    divh   vdd 0  bitdrv val=0
Xie    inj_en vdd 0  bitdrv val=0
Xho    hold   vdd 0  bitdrv val=0
Xpr    pdrst  vdd 0  bitdrv val=1
Xs1    ds1    vdd 0  bitdrv val={bit(divsel,1)}
Xs0    ds0    vdd 0  bitdrv val={bit(divsel,0)}
Xf9    f9     vdd 0  bitdrv val={bit(code,9)}
Xf8    f8     vdd 0  bitdrv val={bit(code,8)}
Xf7    f7     vdd 0  bitdrv val={bit(code,7)}
Xf6    f6     vdd 0  bitdrv val={bit(code,6)}
Xf5    f5     vdd 0  bitdrv val={bit(code,5)}
Xf4    f4     vdd 0  bitdrv val={bit(code,4)}
Xf3    f3     vdd 0  bitdrv val={bit(code,3)}
Xf2    f2     vdd 0  bitdrv val={bit(code,2)}
Xf1    f1     vdd 0  bitdrv val={bit(code,1)}
Xf0    f0     vdd 0  bitdrv val={bit(code,0)}
Xg6    b6     vdd 0  bitdrv val={bit(band,6)}
Xg5    b5     vdd 0  bitdrv val={bit(band,5)}
Xg4    b4     vdd 0  bitdrv val={bit(band,4)}
Xg3    b3     vdd 0  bitdrv val={bit(band,3)}
Xg2    b2     vdd 0  bitdrv val={bit(band,2)}
Xg1    b1     vdd 0  bitdrv val={bit(band,1)}
Xg0    b0     vdd 0  bitdrv val={bit(band,0)}

* ────────────────────────────────────────────────────────────────────────────
*  Core and output loads
* ────────────────────────────────────────────────────────────────────────────
Xcore  refin en divh inj_en hold pdrst f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+      b6 b5 b4 b3 b2 b1 b0 ds1 ds0 ckp ckn ref q noedge tmo fdiv vdd 0  txc_core
Xlp    ckp    vdd 0  lp   INVx8_ASAP7_75t_R
Xln    ckn    vdd 0  ln   INVx8_ASAP7_75t_R
Cwp    ckp    0  {wire*10f}
Cwn    ckn    0  {wire*10f}

.ic v(xcore.p0)=0 v(xcore.p1)={vdd} v(xcore.p2)=0 v(xcore.p3)={vdd}

* ────────────────────────────────────────────────────────────────────────────
*  Sweep
* ────────────────────────────────────────────────────────────────────────────
* The rising edges of p4 after 3 ns are counted from the samples, and the
* first and last of them give the mean period, so a period that drifts while
* the x nodes settle cannot be miscounted.
.control
set bandlist = ( 0 127 )
set codelist = ( 0 512 1023 )
set tstop = 8n
foreach b $bandlist
  foreach c $codelist
    alterparam band=$b
    alterparam code=$c
    reset
    tran 1p $tstop uic
    let vmid = v(vdd)[0]/2
    meas tran tfirst when v(xcore.p4)=$&vmid rise=1 td=3n
    meas tran tlast when v(xcore.p4)=$&vmid rise=last
    let above = v(xcore.p4) gt vmid
    let points = length(above)
    let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
    let late = time[1,points-1] gt 3n
    let periods = mean(rising*late)*length(late) - 1
    let fghz = periods/(tlast - tfirst)/1e9
    meas tran isupply avg i(vdd) from=3n to=$tstop
    let puw = -isupply*v(vdd)[0]*1e6
    echo "f_b{$b}_c{$c}_ghz = $&fghz"
    meas tran t4f when v(xcore.p4)=$&vmid fall=1 td=3n
    meas tran t0r when v(xcore.p0)=$&vmid rise=1 td=$&t4f
    meas tran t1f when v(xcore.p1)=$&vmid fall=1 td=$&t0r
    meas tran t4r when v(xcore.p4)=$&vmid rise=1 td=3n
    meas tran t0f when v(xcore.p0)=$&vmid fall=1 td=$&t4r
    meas tran t1r when v(xcore.p1)=$&vmid rise=1 td=$&t0f
    let dinj = (t0r - t4f + t0f - t4r)/2*1e12
    let dstage = (t1f - t0r + t1r - t0f)/2*1e12
    echo "p_b{$b}_c{$c}_uw = $&puw"
    echo "dinj_b{$b}_c{$c}_ps = $&dinj"
    echo "dstage_b{$b}_c{$c}_ps = $&dstage"
  end
end
.endc
.end
