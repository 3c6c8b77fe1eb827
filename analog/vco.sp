* three-stage ring with FTRIM and KVCO banks
.subckt vco vctrl vfix ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 fine1 kvco0 kvco1 kvco2 vbp out div_out vdd vss
* The header mirrors the bias diode (pmos_lvt nfin=4 l=40n, 10 uA) 200 times.
* The ring draws about 0.6 mA at tt, so the header stays near triode and vr
* sits some 25 mV under vdd: light starving, and the bands barely follow the
* bias current.
Nhead vr vbp vdd vdd pmos_lvt l=40n nfin=800 asej={800*7.29e-16} adej={800*7.29e-16} psej={1602*27e-9} pdej={1602*27e-9}

* ring
Xs0 n0 n1 vr vss ring_inv
Xs1 n1 n2 vr vss ring_inv
Xs2 n2 n0 vr vss ring_inv

* banks, one of each on every node; fine code = fine0 + 2 fine1, in thirds of an FTRIM step
Xc0 n0 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine0 vdd vss capbank
Xc1 n1 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine1 vdd vss capbank
Xc2 n2 ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine1 vdd vss capbank
Xv0 n0 vctrl vfix kvco0 kvco1 kvco2 vdd vss varbank
Xv1 n1 vctrl vfix kvco0 kvco1 kvco2 vdd vss varbank
Xv2 n2 vctrl vfix kvco0 kvco1 kvco2 vdd vss varbank

* taps: clock, divider and a dummy, so every node sees the same load
Ntp0 out n0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Ntn0 out n0 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Ntp1 div_out n1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Ntn1 div_out n1 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Ntp2 dummy n2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Ntn2 dummy n2 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}

* The dummy tap drives two inverters and 1 fF, as the clock buffer and the
* divider load out and div_out with their inter-block wiring.
Ndp0 dl0 dummy vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Ndn0 dl0 dummy vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Ndp1 dl1 dummy vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Ndn1 dl1 dummy vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Cl_dummy dummy vss {1f*wscale*cspread}

* wire loads
Cw_vr vr vss {0.15f*wscale*cspread}
Cw_n0 n0 vss {0.15f*wscale*cspread}
Cw_n1 n1 vss {0.15f*wscale*cspread}
Cw_n2 n2 vss {0.15f*wscale*cspread}
Cw_dl0 dl0 vss {0.15f*wscale*cspread}
Cw_dl1 dl1 vss {0.15f*wscale*cspread}
.ends vco
