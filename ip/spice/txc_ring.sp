* ════════════════════════════════════════════════════════════════════════════
*  txc_ring.sp            five-stage injection-locked ring
* ════════════════════════════════════════════════════════════════════════════
.subckt txc_ring p0 p1 p2 p3 p4 w j b6 b5 b4 b3 b2 b1 b0 vbn vbp vdd vss

* stages
Xinj  p4 w j p0 vbn vbp vdd vss  txc_injstage
Xs1   p0 p1     vbn vbp vdd vss  txc_stage
Xs2   p1 p2     vbn vbp vdd vss  txc_stage
Xs3   p2 p3     vbn vbp vdd vss  txc_stage
Xs4   p3 p4     vbn vbp vdd vss  txc_stage

* band banks
Xb0   p0 b6 b5 b4 b3 b2 b1 b0 vdd vss  txc_capbank
Xb1   p1 b6 b5 b4 b3 b2 b1 b0 vdd vss  txc_capbank
Xb2   p2 b6 b5 b4 b3 b2 b1 b0 vdd vss  txc_capbank
Xb3   p3 b6 b5 b4 b3 b2 b1 b0 vdd vss  txc_capbank
Xb4   p4 b6 b5 b4 b3 b2 b1 b0 vdd vss  txc_capbank

* routing between stages
Cw0   p0 vss {wire*1f}
Cw1   p1 vss {wire*1f}
Cw2   p2 vss {wire*1f}
Cw3   p3 vss {wire*1f}
Cw4   p4 vss {wire*1f}
.ends txc_ring
