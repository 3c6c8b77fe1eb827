* FTRIM switched-capacitor bank
.subckt capbank node ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine vdd vss
* One bottom-plate switch per bit, two fins per unit, so every branch has the
* same RC (about 2 ps on, against a 170 ps period). A switched-off plate floats
* in series with the switch drain and its 0.15 fF wire, which costs the small
* bits a larger share of their capacitor. The capacitors are therefore sized up
* from 0.75 fF a unit so the steps come out equal halfway between single and
* doubled wire loads (within 5 % either way, measured at ss 105 C).
* vdd is not used: the switches need no local supply.
C0 node x0 {1.03f*cspread}
Nsw0 x0 ftrim0 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
C1 node x1 {1.84f*cspread}
Nsw1 x1 ftrim1 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
C2 node x2 {3.44f*cspread}
Nsw2 x2 ftrim2 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
C3 node x3 {6.71f*cspread}
Nsw3 x3 ftrim3 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
C4 node x4 {13.1f*cspread}
Nsw4 x4 ftrim4 vss vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
C5 node x5 {26.1f*cspread}
Nsw5 x5 ftrim5 vss vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={130*27e-9} pdej={130*27e-9}
C6 node x6 {52.1f*cspread}
Nsw6 x6 ftrim6 vss vss nmos_lvt l=20n nfin=128 asej={128*7.29e-16} adej={128*7.29e-16} psej={258*27e-9} pdej={258*27e-9}

* fine cell: the LSB's cell once more, on its own line. The vco puts fine0 on one
* node's cell and fine1 on the other two, giving a third and two thirds of a step.
Cf node xf {1.03f*cspread}
Nswf xf fine vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}

* wire loads
Cw_xf xf vss {0.15f*wscale*cspread}
Cw_x0 x0 vss {0.15f*wscale*cspread}
Cw_x1 x1 vss {0.15f*wscale*cspread}
Cw_x2 x2 vss {0.15f*wscale*cspread}
Cw_x3 x3 vss {0.15f*wscale*cspread}
Cw_x4 x4 vss {0.15f*wscale*cspread}
Cw_x5 x5 vss {0.15f*wscale*cspread}
Cw_x6 x6 vss {0.15f*wscale*cspread}
.ends capbank
