* tristate phase-frequency detector
.subckt pfd ref div en up upb dn dnb vdd vss

* ref flip-flop, fully static: x arms while ref is low and rst is low, y falls on the ref edge
* The first pass left x and y floating for up to half a reference period, where leakage at 105 C
* can move them by volts. Pass gates would avoid the idle floating stack nodes here, but with this
* kit they stalled the transient at every reference edge.
* Every device on the ref-to-up and div-to-dn paths is at least 4 fins at 20 nm to keep path skew small.
Nu1 ua ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu2 ua xub vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu3 xu rst ua vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu4 xu ref ub vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu5 ub xub vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu6 xu rst vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nu7 xub xu vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nu8 xub xu vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nu9 yu ref vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nu10 yu xu vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nu11 yu rstb vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nu12 yu ref uc vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nu13 uc xu ud vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nu14 ud rstb vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nu15 up yu vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nu16 up yu vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nu17 upb up vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nu18 upb up vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}

* div flip-flop, a copy of the ref one
Nd1 da div vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd2 da xdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd3 xd rst da vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd4 xd div db vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd5 db xdb vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd6 xd rst vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nd7 xdb xd vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nd8 xdb xd vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nd9 yd div vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nd10 yd xd vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nd11 yd rstb vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nd12 yd div dc vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nd13 dc xd dd vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nd14 dd rstb vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nd15 dn yd vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nd16 dn yd vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nd17 dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nd18 dnb dn vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}

* reset: rst = (up and dn) or not en
Nr1 n1 up vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr2 n1 dn vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr3 n1 up s1 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr4 s1 dn vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr5 rst n1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr6 rst en vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr7 rst n1 s2 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr8 s2 en vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nr9 rstb rst vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nr10 rstb rst vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}

* wire loads
Cw_ua ua vss {0.15f*wscale*cspread}
Cw_ub ub vss {0.15f*wscale*cspread}
Cw_uc uc vss {0.15f*wscale*cspread}
Cw_ud ud vss {0.15f*wscale*cspread}
Cw_xu xu vss {0.15f*wscale*cspread}
Cw_xub xub vss {0.15f*wscale*cspread}
Cw_yu yu vss {0.15f*wscale*cspread}
Cw_da da vss {0.15f*wscale*cspread}
Cw_db db vss {0.15f*wscale*cspread}
Cw_dc dc vss {0.15f*wscale*cspread}
Cw_dd dd vss {0.15f*wscale*cspread}
Cw_xd xd vss {0.15f*wscale*cspread}
Cw_xdb xdb vss {0.15f*wscale*cspread}
Cw_yd yd vss {0.15f*wscale*cspread}
Cw_n1 n1 vss {0.15f*wscale*cspread}
Cw_s1 s1 vss {0.15f*wscale*cspread}
Cw_s2 s2 vss {0.15f*wscale*cspread}
Cw_rst rst vss {0.15f*wscale*cspread}
Cw_rstb rstb vss {0.15f*wscale*cspread}
.ends pfd
