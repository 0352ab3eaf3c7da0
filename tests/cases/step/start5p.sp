loop deck, tt 4.0 GHz free run: trap at a 5 ps largest step stops 15.9 ps into the uic start, every retry singular
.include corner.spice
.include cells.spice
.include levels.spice
.param tref=4.000000e-09 tdel=1.000000e-09 tinj=1.500000e-08 ttrack=0.000000e+00 trst=2.000000e-09

* supplies: the IP on vdd, serializer loads on vdl
vdd    vdd    0  {vdd}
vdl    vdl    0  {vdd}

* reference, 200 ohm source with 20 ps edges
vref   refsrc 0  pulse(0 {vdd} {tdel} 20p 20p {tref/2-20p} {tref})
rref   refsrc refin 200

* control pins through 1 kohm
ven    ens    0  {vdd}
vinj   injs   0  pwl(0 0 {tinj} 0 {tinj+20p} 0)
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

* core
Xcore refin en divhold inj_en hold pdrst f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b6 b5 b4 b3 b2 b1 b0 divsel1 divsel0
+     ckp ckn ref q noedge tmo fdiv vdd 0 txc_core

* serializer clock inputs
Xlp    ckp vdl 0 ckpl INVx8_ASAP7_75t_R
Xln    ckn vdl 0 cknl INVx8_ASAP7_75t_R
Cckp   ckp 0 {wire*10f}
Cckn   ckn 0 {wire*10f}

* logic pins: reset and track from the bench
* the filter resets on a falling rst_n, so it falls after time zero
vrstn  rstn_a  0 pwl(0 {vdd} 50p {vdd} 70p 0 {trst} 0 {trst+20p} {vdd})
vtrack track_a 0 0


* fine code 512 held, no co-simulation
vf9 f9a 0 {vdd}
vf0 f0a 0 0
vf1 f1a 0 0
vf2 f2a 0 0
vf3 f3a 0 0
vf4 f4a 0 0
vf5 f5a 0 0
vf6 f6a 0 0
vf7 f7a 0 0
vf8 f8a 0 0
rf9 f9a f9 1k
Cwf9 f9 0 {wire*1f}
rf8 f8a f8 1k
Cwf8 f8 0 {wire*1f}
rf7 f7a f7 1k
Cwf7 f7 0 {wire*1f}
rf6 f6a f6 1k
Cwf6 f6 0 {wire*1f}
rf5 f5a f5 1k
Cwf5 f5 0 {wire*1f}
rf4 f4a f4 1k
Cwf4 f4 0 {wire*1f}
rf3 f3a f3 1k
Cwf3 f3 0 {wire*1f}
rf2 f2a f2 1k
Cwf2 f2 0 {wire*1f}
rf1 f1a f1 1k
Cwf1 f1 0 {wire*1f}
rf0 f0a f0 1k
Cwf0 f0 0 {wire*1f}

* band bits, static during a run
vb6 b6s 0 0
rb6 b6s b6 1k
vb5 b5s 0 {vdd}
rb5 b5s b5 1k
vb4 b4s 0 0
rb4 b4s b4 1k
vb3 b3s 0 0
rb3 b3s b3 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb0 b0s 0 {vdd}
rb0 b0s b0 1k

.ic v(xcore.p0)=0 v(xcore.p1)={vdd} v(xcore.p2)=0 v(xcore.p3)={vdd}
.options method=trap
.control
set ngdebug
tran 0.5p 0.1n 0 5p uic
rusage all
.endc
.end
