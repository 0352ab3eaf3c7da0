* txc_div testbench: divide ratio, tc timing, fdiv and power
* ════════════════════════════════════════════════════════════════════════════
*  div.sp                 feedback divider testbench
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.options method=trap
.param fck=6g sel1=0 sel0=0
.param tck={1/fck}

vdd  vdd  0 {vdd}
vdl  vdl  0 {vdd}

* ring tap stand-in, 17 ps edges through 500 ohm
vck  ckg  0 pulse(0 {vdd} {2*tck} 17p 17p {tck/2-17p} {tck})
rck  ckg  ck 500
cck  ck   0 {wire*1f}

* mode and restart, released halfway between rising ck edges
vs1  s1g  0 {sel1*vdd}
vs0  s0g  0 {sel0*vdd}
rs1  s1g  divsel1 1k
rs0  s0g  divsel0 1k
vho  hog  0 pwl(0 {vdd} {8.5*tck} {vdd} {8.5*tck+20p} 0)
rho  hog  hold 1k

xdiv ck divsel1 divsel0 hold tc fdiv vdd 0 txc_div

* loads
xltc tc   vdl 0 tcl BUFx2_ASAP7_75t_R
xlfd fdiv vdl 0 fdl BUFx2_ASAP7_75t_R
ctc  tc   0 {wire*1f}
cfd  fdiv 0 {wire*1f}

.tran 1p 14n
.control
* 6 GHz for function, 4 GHz for power
foreach run 0 1 2 3 4 5
  if $run < 3
    alterparam fck=6g
    let per = 1/6e9
  else
    alterparam fck=4g
    let per = 1/4e9
  end
  if $run = 0
    alterparam sel1=0
    alterparam sel0=0
    set tag = n14
  end
  if $run = 1
    alterparam sel1=0
    alterparam sel0=1
    set tag = n16
  end
  if $run = 2
    alterparam sel1=1
    alterparam sel0=0
    set tag = n18
  end
  if $run = 3
    alterparam sel1=0
    alterparam sel0=0
    set tag = n14_4g
  end
  if $run = 4
    alterparam sel1=0
    alterparam sel0=1
    set tag = n16_4g
  end
  if $run = 5
    alterparam sel1=1
    alterparam sel0=0
    set tag = n18_4g
  end
  reset
  run
  meas tran tck1 when v(ck)=0.35 rise=1
  meas tran tr1 when v(tc)=0.35 rise=1
  meas tran tf1 when v(tc)=0.35 fall=1
  meas tran tr2 when v(tc)=0.35 rise=2
  meas tran iavg avg i(vdd) from=tr1 to=tr2
  let count1 = (tr2 - tr1)/per
  let power_uw = -iavg*@vdd[dc]*1e6
  echo count1_$tag = $&count1
  echo power_uw_$tag = $&power_uw

  * ratio, timing and restart at the full rate
  if $run < 3
    meas tran tr3 when v(tc)=0.35 rise=3
    meas tran tr4 when v(tc)=0.35 rise=4
    meas tran fd1 when v(fdiv)=0.35 rise=2
    meas tran fd2 when v(fdiv)=0.35 rise=3
    let thold = 8.5*per + 10p
    let edge1 = tck1 + ceil((thold - tck1)/per)*per
    let first = floor((tr1 - edge1)/per) + 1
    let count2 = (tr3 - tr2)/per
    let count3 = (tr4 - tr3)/per
    let width = (tf1 - tr1)/per
    let rise_ps = (tr1 - tck1 - floor((tr1 - tck1)/per)*per)*1e12
    let fall_ps = (tf1 - tck1 - floor((tf1 - tck1)/per)*per)*1e12
    let fdiv_ps = (fd2 - fd1)*1e12
    echo first_tc_edge_$tag = $&first
    echo count2_$tag = $&count2
    echo count3_$tag = $&count3
    echo tc_width_ui_$tag = $&width
    echo tc_rise_ps_$tag = $&rise_ps
    echo tc_fall_ps_$tag = $&fall_ps
    echo fdiv_period_ps_$tag = $&fdiv_ps
  end
end
.endc
.end
