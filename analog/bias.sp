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

* ibias = (vdd/14)/Rb: a pmos-input amplifier holds vdd/7 on vs, across Rt and Rb in series
* With vdd/7 instead of vdd/14 at its inputs the amplifier's offset counts half as much against
* ibias, and the pair's sources sit 50 mV higher. Rb and Rt are equal, so vm is at vdd/14.
* 17 kOhm at vr keeps the pair's gate capacitance from costing the loop phase margin
Rd1 vdd vr {120k*rspread}
Rd2 vr vss {20k*rspread}
Nvt ts vbp vdd vdd pmos_lvt l=40n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
* rvt pair for headroom, large for its offset (0.68 mV sigma each)
Nva oa vr ts vdd pmos_rvt l=750n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
Nvb og vs ts vdd pmos_rvt l=750n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
* slvt load, so oa sits near og and both halves of the pair keep 0.18 V at 105 C (0.72 mV sigma each)
Nvl1 oa oa vss vss nmos_slvt l=1u nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
Nvl2 og oa vss vss nmos_slvt l=1u nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
* wide and short to keep og low, inside the loop so its own offset does not count
Nvi ibias og vs vss nmos_slvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={66*27e-9} pdej={66*27e-9}
* 0.5 % under (vdd/14)/9u for the amplifier's systematic offset at 25 C
Rt vs vm {5.53k*rspread}
Rb vm vss {5.53k*rspread}
* 80 fF puts the V-to-I loop at 39 to 110 MHz with 60 degrees or more
Cg og vss {80f*cspread}

* wire loads
Cw_vbn vbn vss {0.15f*wscale*cspread}
Cw_xs xs vss {0.15f*wscale*cspread}
Cw_st st vss {0.15f*wscale*cspread}
Cw_vr vr vss {0.15f*wscale*cspread}
Cw_ts ts vss {0.15f*wscale*cspread}
Cw_oa oa vss {0.15f*wscale*cspread}
Cw_og og vss {0.15f*wscale*cspread}
Cw_vm vm vss {0.15f*wscale*cspread}
Cw_vs vs vss {0.15f*wscale*cspread}
.ends bias
