* ════════════════════════════════════════════════════════════════════════════
*  txc_core.sp            transmit clock multiplier, analog core
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_core refin en divhold inj_en hold pdrst f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ b6 b5 b4 b3 b2 b1 b0 divsel1 divsel0 ckp ckn ref q noedge tmo fdiv vdd vss

* reference and bias
Xrx    refin ref vdd vss                                   txc_refrx
Xbias  en vbn vbp vdd vss                                  txc_bias
Xdac   f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbp vdd vss           txc_finedac

* ring
Xring  p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd vss  txc_ring

* divider, window and detector
Xdiv   p2 divsel1 divsel0 divhold tc fdiv vdd vss          txc_div
Xwin   tc p0 p4 p1 p2 ref inj_en hold divsel1 divsel0 w j timely tmo vbn vbp vdd vss  txc_window
Xpd    p4 p0 j timely pdrst b6 b5 b4 b3 b2 b1 b0 q noedge vbn vbp vdd vss  txc_bbpd

* output
Xob    p1 p2 ckp ckn vdd vss                               txc_outbuf

* dummy inverters, so that every ring node carries about eight fins beyond its stage;
* p0 has the window's three and the detector's six
Ndn3   x3     p3  vss vss nmos_rvt l=20n nfin=4                 $ nothing reads p3
Ndp3   x3     p3  vdd vdd pmos_rvt l=20n nfin=4
Cx3    x3     vss {wire*0.15f}

* routing between blocks
Cref   ref    vss {wire*1f}
Cvbn   vbn    vss {wire*1f}
Cvbp   vbp    vss {wire*1f}
Ctc    tc     vss {wire*1f}
Cfdiv  fdiv   vss {wire*1f}
Cw     w      vss {wire*1f}
Cj     j      vss {wire*1f}
Ctly   timely vss {wire*1f}
Cq     q      vss {wire*1f}
Cne    noedge vss {wire*1f}
Ctmo   tmo    vss {wire*1f}
.ends txc_core
