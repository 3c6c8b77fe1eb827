* KVCO varactor bank
.subckt varbank node vctrl vfix kvco0 kvco1 kvco2 vdd vss
* Inversion-mode nmos varactors, gate on the ring node and drain, source on the
* control side, so a higher vctrl gives less capacitance and a faster ring.
* slvt keeps the steep part of the C-V curve inside the tuning window.
* A unit is 28 fins at l=40n, sized for about 0.8 GHz/V at 6 GHz with the base alone.
Nvbase vctrl node vctrl vss nmos_slvt l=40n nfin=84 asej={84*7.29e-16} adej={84*7.29e-16} psej={170*27e-9} pdej={170*27e-9}

* segments of 1, 2 and 4 units: nmos to vctrl when the bit is high, pmos to vfix
* when it is low. The pmos is twice as wide so both paths have about the same
* resistance at mid-rail and the band holds still as KVCO changes at vctrl = vfix.
Nv0 s0 node s0 vss nmos_slvt l=40n nfin=28 asej={28*7.29e-16} adej={28*7.29e-16} psej={58*27e-9} pdej={58*27e-9}
Ncn0 s0 kvco0 vctrl vss nmos_slvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nfp0 s0 kvco0 vfix vdd pmos_slvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nv1 s1 node s1 vss nmos_slvt l=40n nfin=56 asej={56*7.29e-16} adej={56*7.29e-16} psej={114*27e-9} pdej={114*27e-9}
Ncn1 s1 kvco1 vctrl vss nmos_slvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nfp1 s1 kvco1 vfix vdd pmos_slvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
Nv2 s2 node s2 vss nmos_slvt l=40n nfin=112 asej={112*7.29e-16} adej={112*7.29e-16} psej={226*27e-9} pdej={226*27e-9}
Ncn2 s2 kvco2 vctrl vss nmos_slvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
Nfp2 s2 kvco2 vfix vdd pmos_slvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={130*27e-9} pdej={130*27e-9}

* wire loads
Cw_s0 s0 vss {0.15f*wscale*cspread}
Cw_s1 s1 vss {0.15f*wscale*cspread}
Cw_s2 s2 vss {0.15f*wscale*cspread}
.ends varbank
