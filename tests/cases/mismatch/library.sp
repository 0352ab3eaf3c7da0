* two levels, the leaf used twice
.subckt leaf in out vdd vss
Np   out  in  vdd  vdd  pmos_rvt l=20n nfin=2
Nn   out  in  vss  vss  nmos_rvt l=20n nfin=2 m=4   $ arrayed
.ends leaf

.subckt top a b vdd vss
X1   a  m  vdd vss leaf
X2   m  b  vdd vss leaf
Cm   m  vss {wire*0.15f}
.ends top
