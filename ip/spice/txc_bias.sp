* ════════════════════════════════════════════════════════════════════════════
*  txc_bias.sp            supply-over-resistor ring bias
* ════════════════════════════════════════════════════════════════════════════
* vbp is the summing node: the fine DAC's ladder current joins the mirrored
* core current there, and vbn is copied from vbp, so both starving sides of
* the ring carry the same total.
.subckt txc_bias en vbn vbp vdd vss

* reference 0.3*vdd
Rtop  vdd   vref  {rscale*140k}                         $ 3.5 uA through the divider, ratio sets I0
Rbot  vref  vss   {rscale*60k}
Cref  vref  vss   {cscale*20f}                          $ filters supply steps into vref

* I0 = vref/Rset, 60 uA at tt
Nm1   s     vg    vdd   vdd   pmos_rvt l=40n nfin=2 m=12  $ pass device, 60 uA
Rset  s     vss   {rscale*3.9k}                         $ sets I0, 60 uA
Cs    s     vss   {wire*0.15f}

* error amplifier, pmos pair for the 0.21 V input level
Ntail t     vg    vdd   vdd   pmos_rvt l=40n nfin=2 m=2   $ I0/6, self-biased tail
Nin1  vg    vref  t     vdd   pmos_rvt l=40n nfin=2 m=4   $ long pair for offset, output side
Nin2  d2    s     t     vdd   pmos_rvt l=40n nfin=2 m=4
Nld1  vg    d2    vss   vss   nmos_rvt l=40n nfin=2 m=2   $ mirror load, diode on the feedback side
Nld2  d2    d2    vss   vss   nmos_rvt l=40n nfin=2 m=2
Cc    vg    vdd   {cscale*50f}                          $ dominant pole on vg
Ct    t     vss   {wire*0.15f}
Cd2   d2    vss   {wire*0.15f}

* outputs
Nm3   vbp   vbr   vss   vss   nmos_rvt l=40n nfin=2 m=6   $ I0 into the pmos diode
Npd   vbp   vbp   vdd   vdd   pmos_rvt l=40n nfin=2 m=12  $ ring pmos reference, wide for a low overdrive, which keeps the stage arrays nearer saturation
Nm2   vbr   vg    vdd   vdd   pmos_rvt l=40n nfin=2 m=12  $ copy of I0
Nrd   vbr   vbr   vss   vss   nmos_rvt l=40n nfin=2 m=6   $ I0 diode
Nm4   vbn   vbp   vdd   vdd   pmos_rvt l=40n nfin=2 m=12  $ copies the vbp total
Nnd   vbn   vbn   vss   vss   nmos_rvt l=40n nfin=2 m=12  $ ring nmos reference, as the pmos
Cvbr  vbr   vss   {wire*0.15f}

* enable and start-up
Nenb  enb   en    vss   vss   nmos_rvt l=20n nfin=1       $ enable inverter
Npeb  enb   en    vdd   vdd   pmos_rvt l=20n nfin=1
Noff1 vbn   enb   vss   vss   nmos_rvt l=20n nfin=1       $ off state: vbn low
Noff2 vbp   en    vdd   vdd   pmos_rvt l=20n nfin=1       $ off state: vbp high
Noff3 vg    en    vdd   vdd   pmos_rvt l=20n nfin=1       $ off state: core off
Nsup  st    vbr   vss   vss   nmos_rvt l=20n nfin=2 m=8   $ sense of I0, 16 fins so st falls once I0 flows and the kick lets go
Nsdn  st    enb   vdd   vdd   pmos_rvt l=40n nfin=1       $ weak pull-up, st high while vbr is low
Nkick vg    st    kk    vss   nmos_rvt l=40n nfin=1       $ pulls vg down until I0 flows
Nken  kk    en    vss   vss   nmos_rvt l=20n nfin=1
Cst   st    vss   {wire*0.15f}
Ckk   kk    vss   {wire*0.15f}
.ends txc_bias
