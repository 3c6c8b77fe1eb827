* lf with a value that names an unknown parameter
.subckt lf vctrl vmid hold vtap0 vtap1 vdd vss
Rz vctrl c1t {22k*rscale}
C1 c1t vss {5.2p*cspread}
.ends lf
