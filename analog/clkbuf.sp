* tile clock buffer into 50 fF
.subckt clkbuf in out vdd vss
* first stage 4/4 fins, the load of two 2/2 inverters on the oscillator's tap
Np1 a in vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nn1 a in vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
* taper about 3
Np2 b a vdd vdd pmos_lvt l=20n nfin=14 asej={14*7.29e-16} adej={14*7.29e-16} psej={30*27e-9} pdej={30*27e-9}
Nn2 b a vss vss nmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Np3 c b vdd vdd pmos_lvt l=20n nfin=44 asej={44*7.29e-16} adej={44*7.29e-16} psej={90*27e-9} pdej={90*27e-9}
Nn3 c b vss vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
* last stage sets the 20-80 % edge into 50 fF
Np4 out c vdd vdd pmos_lvt l=20n nfin=144 asej={144*7.29e-16} adej={144*7.29e-16} psej={290*27e-9} pdej={290*27e-9}
Nn4 out c vss vss nmos_lvt l=20n nfin=104 asej={104*7.29e-16} adej={104*7.29e-16} psej={210*27e-9} pdej={210*27e-9}
Cw_a a vss {0.15f*wscale*cspread}
Cw_b b vss {0.15f*wscale*cspread}
Cw_c c vss {0.15f*wscale*cspread}
.ends clkbuf
