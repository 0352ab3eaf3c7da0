beh_div division and tc timing testbench
* ════════════════════════════════════════════════════════════════════════════
*  div_tb.sp              beh_div tc period, width and delay
* ════════════════════════════════════════════════════════════════════════════
.include corner.spice
.include cells.spice
.include div.sp

.param ndiv   = 16
.param tck    = 250p
.param tfirst = 0.2n

vdd    vdd   0  {vdd}
vck    ck_s  0  pulse(0 {vdd} {tfirst} 16p 16p {tck/2-16p} {tck})
Rck    ck_s  ck  300
vhold  hold  0  pwl(0 {vdd} 1.1n {vdd} 1.115n 0)

Xdiv   ck hold tc fdiv vdd 0 beh_div n={ndiv}
Ctc    tc    0  {wire*1f}
Cfdiv  fdiv  0  {wire*1f}

.options method=trap
.tran 1p 16n

* ── Division ratios ─────────────────────────────────────────────────────────
.control
foreach ratio 14 16 18
  alterparam ndiv = $ratio
  reset
  run
  meas tran first  when v(tc)=0.35 rise=1
  meas tran second when v(tc)=0.35 rise=2
  meas tran drop   when v(tc)=0.35 fall=2
  meas tran fdiv_up1 when v(fdiv)=0.35 rise=2
  meas tran fdiv_up2 when v(fdiv)=0.35 rise=3
  let ratio_tc   = (second - first)/250p
  let ratio_fdiv = (fdiv_up2 - fdiv_up1)/250p
  let width_ui   = (drop - second)/250p
  let phase      = (second - 0.208n)/250p
  let delay_ui   = phase - floor(phase)
  let first_edges = floor((first - 1.1075n)/250p) + 1
  echo "tc_ratio_$ratio       = $&ratio_tc"
  echo "fdiv_ratio_$ratio     = $&ratio_fdiv"
  echo "tc_width_ui_$ratio    = $&width_ui"
  echo "tc_delay_ui_$ratio    = $&delay_ui"
  echo "first_tc_edges_$ratio = $&first_edges"
end
.endc
.end
