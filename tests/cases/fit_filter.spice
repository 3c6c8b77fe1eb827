* lf as the sign-off netlist carries it, cut to its passives
.subckt lf vctrl vmid hold vtap0 vtap1 vdd vss
Rz vctrl c1t {22k*rspread}
C1 c1t vss {5.2p*cspread}
C2 vctrl vss {130f*cspread}
Rl1 vdd t13 {100*rspread}
.ends lf
.subckt capbank node b0 vdd vss
C1 node x1 {1.84f*cspread}
C2 node x2 {3.44f*cspread}
.ends capbank
