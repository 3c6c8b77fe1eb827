* two-level netlist for the area estimate
.subckt leaf a b vss
Nm1 a b vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16}
Nm2 a b vss vss nmos_lvt l=74n
+ nfin=2
C1 a vss {2*1f*cspread}
Cw_a a vss {0.15f*wscale*cspread}
Rz a b {10k*rspread}
.ends leaf

.subckt pll a vss
xa a n1 vss leaf
xb n1 a vss leaf
Ctop a vss 4f
Cl_dummy a vss {1f*wscale*cspread}
.ends pll
