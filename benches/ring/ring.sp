ring bench: frequency against band and fine code
* ════════════════════════════════════════════════════════════════════════════
*  ring.sp                ring tuning curves
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include levels.spice
.param band=64 code=512 tstop=8n
.func bit(x,k) {floor(x/pwr(2,k)) - 2*floor(x/pwr(2,k+1))}

vdd   vdd 0 {vdd}
ven   en  0 pwl(0 0 0.1n {vdd})

* bias and DAC
Xbias en vbn vbp vdd 0 txc_bias
Xdac  f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd 0 txc_finedac
Cvbp  vbp 0 {wire*1f}
Cvbn  vbn 0 {wire*1f}

* code and band bits, static, through a 1 kohm source
.subckt bitdrv out vdd vss val=0
vs  in  vss {val*vdd}
rs  in  out 1k
.ends
Xf9 f9 vdd 0 bitdrv val={bit(code,9)}
Xf8 f8 vdd 0 bitdrv val={bit(code,8)}
Xf7 f7 vdd 0 bitdrv val={bit(code,7)}
Xf6 f6 vdd 0 bitdrv val={bit(code,6)}
Xf5 f5 vdd 0 bitdrv val={bit(code,5)}
Xf4 f4 vdd 0 bitdrv val={bit(code,4)}
Xf3 f3 vdd 0 bitdrv val={bit(code,3)}
Xf2 f2 vdd 0 bitdrv val={bit(code,2)}
Xf1 f1 vdd 0 bitdrv val={bit(code,1)}
Xf0 f0 vdd 0 bitdrv val={bit(code,0)}
Xg6 b6 vdd 0 bitdrv val={bit(band,6)}
Xg5 b5 vdd 0 bitdrv val={bit(band,5)}
Xg4 b4 vdd 0 bitdrv val={bit(band,4)}
Xg3 b3 vdd 0 bitdrv val={bit(band,3)}
Xg2 b2 vdd 0 bitdrv val={bit(band,2)}
Xg1 b1 vdd 0 bitdrv val={bit(band,1)}
Xg0 b0 vdd 0 bitdrv val={bit(band,0)}

* ring, injection off
vw    w 0 0
vj    j 0 {vdd}
Xring p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd 0 txc_ring
.ic v(p0)=0 v(p1)={vdd} v(p2)=0 v(p3)={vdd}

.options method=trap
.control
let bands = vector(8)
let codes = vector(3)
set bandlist = ( 0 32 64 127 )
set codelist = ( 0 512 1023 )
foreach b $bandlist
  foreach c $codelist
    alterparam band=$b
    alterparam code=$c
    reset
    tran 1p 11n uic
    meas tran ta when v(p4)=0.35 rise=1 td=6n
    meas tran tb when v(p4)=0.35 rise=9 td=6n
    let fghz = 8/(tb-ta)/1e9
    echo "f_b{$b}_c{$c}_ghz = $&fghz"
  end
end
.endc
.end
