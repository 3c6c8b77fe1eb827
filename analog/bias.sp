* beta-multiplier bias and vdd/14 reference current
.subckt bias ibias vbp vdd vss

* beta multiplier, 10 uA at tt; vbp's diode is the header's mirror reference
Nbp1 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nbp2 vbn vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nbn1 vbn vbn vss vss nmos_lvt l=40n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nbn2 vbp vbn xs vss nmos_lvt l=40n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Rs xs vss {6.2k*rspread}

* start-up: st stays high and pulls vbp into vbn until vbn turns Nst2 on
Nst1 st vss vdd vdd pmos_rvt l=200n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nst2 st vbn vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nst3 vbp st vbn vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* ibias = (vdd/14)/Rb: a pmos-input amplifier holds vdd/14 across Rb
* Rb is 3.5 % over (vdd/14)/9u to take up the amplifier's systematic offset of about 1.8 mV.
Rd1 vdd vr {650k*rspread}
Rd2 vr vss {50k*rspread}
Nvt ts vbp vdd vdd pmos_lvt l=40n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nva oa vr ts vdd pmos_lvt l=100n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nvb og vs ts vdd pmos_lvt l=100n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nvl1 oa oa vss vss nmos_lvt l=60n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nvl2 og oa vss vss nmos_lvt l=60n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nvi ibias og vs vss nmos_slvt l=60n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Rb vs vss {5.75k*rspread}
* 30 fF puts the V-to-I loop at 30 to 120 MHz with about 100 degrees; 200 fF took 70 ns to settle ibias
Cg og vss {30f*cspread}

* wire loads
Cw_vbn vbn vss {0.15f*wscale*cspread}
Cw_xs xs vss {0.15f*wscale*cspread}
Cw_st st vss {0.15f*wscale*cspread}
Cw_vr vr vss {0.15f*wscale*cspread}
Cw_ts ts vss {0.15f*wscale*cspread}
Cw_oa oa vss {0.15f*wscale*cspread}
Cw_og og vss {0.15f*wscale*cspread}
Cw_vs vs vss {0.15f*wscale*cspread}
.ends bias
