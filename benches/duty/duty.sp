txc_core testbench: output duty cycle at three bands, injection off
* ════════════════════════════════════════════════════════════════════════════
*  duty.sp                output duty cycle over the bands
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice

.param band=27 divsel=1 code=512
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

.options method=trap
vdd    vdd    0  {vdd}

* ── static controls ───────────────────────────────────────────────────────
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

* ── core ──────────────────────────────────────────────────────────────────
* The whole core is placed so that every ring tap carries its real load.
Xcore  refin en divh inj_en hold pdrst f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+      b6 b5 b4 b3 b2 b1 b0 ds1 ds0 ckp ckn ref q noedge tmo fdiv vdd 0  txc_core

* ── output loads ──────────────────────────────────────────────────────────
Xlp    ckp    vdd 0  lp   INVx8_ASAP7_75t_R
Xln    ckn    vdd 0  ln   INVx8_ASAP7_75t_R
Cwp    ckp    0  {wire*10f}
Cwn    ckn    0  {wire*10f}

* The run starts from zero with the ring taps set, because the operating
* point does not converge with the taps held.
.ic v(xcore.p0)=0 v(xcore.p1)={vdd} v(xcore.p2)=0 v(xcore.p3)={vdd}

.control
* divide by 14, 16 and 18 for 3.5, 4.0 and 4.5 GHz
set bands = ( 40 27 17 )
let k = 0
foreach b $bands
  alterparam divsel=$&k
  alterparam band=$b
  reset
  tran 1p 6.5n uic

* ── ten periods from 3 ns ─────────────────────────────────────────────────
  let vmid = v(vdd)[0]/2
  meas tran tfirst when v(ckp)=$&vmid rise=1  td=3n > /dev/null
  meas tran tlast  when v(ckp)=$&vmid rise=11 td=3n > /dev/null
  let period = (tlast - tfirst)/10

* ── high time of each output, summed per period ───────────────────────────
  let highp = 0
  let highn = 0
  foreach n 1 2 3 4 5 6 7 8 9 10
    meas tran rp when v(ckp)=$&vmid rise=$n td=3n > /dev/null
    meas tran fp when v(ckp)=$&vmid fall=1 td=$&rp > /dev/null
    meas tran rn when v(ckn)=$&vmid rise=$n td=3n > /dev/null
    meas tran fn when v(ckn)=$&vmid fall=1 td=$&rn > /dev/null
    let highp = highp + fp - rp
    let highn = highn + fn - rn
  end

  let freq_ghz = 1e-9/period
  let duty_ckp = 100*highp/(10*period)
  let duty_ckn = 100*highn/(10*period)
  echo "freq_ghz_b$b = $&freq_ghz"
  echo "duty_ckp_b$b = $&duty_ckp"
  echo "duty_ckn_b$b = $&duty_ckn"
  let k = k + 1
end
.endc
.end
