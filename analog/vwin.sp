* tracking window comparators on C1's top plate
.subckt vwin c1t vrefhi vreflo vhi vlo vdd vss

* bias, about 3 uA at tt: Rb into an nmos diode, mirrored to the high tail and to a pmos diode
Rb vdd nb {130k*rspread}
Nbn nb nb vss vss nmos_lvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nbm pb nb vss vss nmos_lvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nbp pb pb vdd vdd pmos_lvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}

* high comparator, threshold 0.38 to 0.42 V: an nmos pair leaves its tail 0.15 V or more
Nht th nb vss vss nmos_lvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
* wide for offset, in weak inversion; the input pairs' length sets the load on c1t (about 2 fF each)
Nh1 ha c1t th vss nmos_slvt l=240n nfin=36 asej={36*7.29e-16} adej={36*7.29e-16} psej={74*27e-9} pdej={74*27e-9}
Nh2 hb vrefhi th vss nmos_slvt l=240n nfin=36 asej={36*7.29e-16} adej={36*7.29e-16} psej={74*27e-9} pdej={74*27e-9}
* diode and cross-coupled loads, 8:13, for the hysteresis; long, since their mismatch reaches the input
* almost 1:1
Nhd1 ha ha vdd vdd pmos_slvt l=2u nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nhd2 hb hb vdd vdd pmos_slvt l=2u nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nhx1 ha hb vdd vdd pmos_slvt l=2u nfin=13 asej={13*7.29e-16} adej={13*7.29e-16} psej={28*27e-9} pdej={28*27e-9}
Nhx2 hb ha vdd vdd pmos_slvt l=2u nfin=13 asej={13*7.29e-16} adej={13*7.29e-16} psej={28*27e-9} pdej={28*27e-9}
* second stage: common source on ha against a quarter of the bias current, so that no node is held
* by leakage alone (a mirror there stalled the transient with the kit's gate tunnelling). It turns
* over at about a twentieth of the tail current in Nhd1, which carries less than that until the latch
* flips and 0.4 of it or more after.
Nhs vhi ha vdd vdd pmos_slvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nhk vhi nb vss vss nmos_lvt l=200n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* low comparator, threshold 0.28 to 0.32 V: an nmos pair would leave its tail under 0.1 V at ss and
* -40 C, so the pair is pmos, with 0.13 V or more across its tail. Shorter than the high pair: at
* 240 nm it put 5.6 fF on c1t at ff and 105 C, and this comparator's offset had room. Loads 8:11:
* at equal ratios this comparator had the wider hysteresis.
Nlt tl pb vdd vdd pmos_lvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nl1 la c1t tl vdd pmos_slvt l=160n nfin=36 asej={36*7.29e-16} adej={36*7.29e-16} psej={74*27e-9} pdej={74*27e-9}
Nl2 lb vreflo tl vdd pmos_slvt l=160n nfin=36 asej={36*7.29e-16} adej={36*7.29e-16} psej={74*27e-9} pdej={74*27e-9}
Nld1 la la vss vss nmos_slvt l=2u nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nld2 lb lb vss vss nmos_slvt l=2u nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nlx1 la lb vss vss nmos_slvt l=2u nfin=11 asej={11*7.29e-16} adej={11*7.29e-16} psej={24*27e-9} pdej={24*27e-9}
Nlx2 lb la vss vss nmos_slvt l=2u nfin=11 asej={11*7.29e-16} adej={11*7.29e-16} psej={24*27e-9} pdej={24*27e-9}
Nls vlo lb vss vss nmos_slvt l=200n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nlk vlo pb vdd vdd pmos_lvt l=200n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* wire loads
Cw_nb nb vss {0.15f*wscale*cspread}
Cw_pb pb vss {0.15f*wscale*cspread}
Cw_th th vss {0.15f*wscale*cspread}
Cw_ha ha vss {0.15f*wscale*cspread}
Cw_hb hb vss {0.15f*wscale*cspread}
Cw_tl tl vss {0.15f*wscale*cspread}
Cw_la la vss {0.15f*wscale*cspread}
Cw_lb lb vss {0.15f*wscale*cspread}
.ends vwin
