* TSPC divide-by-2 with hold
.subckt div2 clk rstb q qb vdd vss
* clocked inverter, sampled state t inverted into x while clk is low
Np1 s1 t vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
* clock devices nfin=2: four of them load clk like two nfin=2/2 inverters
Np2 x clk s1 vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nn1 x t vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* precharge stage
Np3 y clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nn2 y x s2 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nn3 s2 clk s3 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
* hold: rstb low opens the evaluate stack and keeps y high, so t clears on the next high clock
Nn4 s3 rstb vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Np4 y rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* output stage, t toggles on every rising clk
Np5 t y vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nn5 t clk s4 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nn6 s4 y vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}

* static outputs
Np7 qb t vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nn7 qb t vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
* q drives the 1 fF wire and the divm input
Np8 q qb vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nn8 q qb vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}

Cw_s1 s1 vss {0.15f*wscale*cspread}
Cw_x x vss {0.15f*wscale*cspread}
Cw_y y vss {0.15f*wscale*cspread}
Cw_s2 s2 vss {0.15f*wscale*cspread}
Cw_s3 s3 vss {0.15f*wscale*cspread}
Cw_t t vss {0.15f*wscale*cspread}
Cw_s4 s4 vss {0.15f*wscale*cspread}
.ends div2
