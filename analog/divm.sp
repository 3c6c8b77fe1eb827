* divide by M = 8 + m, three 2/3 cells and a retiming output flop
.subckt divm clk m0 m1 m2 rstb out vdd vss
* cell k adds 2^k input cycles to every output period when bit k of m is set;
* the last cell's modin is tied active
Xc0 clk mod1 m0 rstb c1 mod0 vdd vss div23
Xc1 c1 mod2 m1 rstb c2 mod1 vdd vss div23
Xc2 c2 vdd m2 rstb c3 mod2 vdd vss div23

* wires between the cells
Cw_c1 c1 vss {1f*wscale*cspread}
Cw_c2 c2 vss {1f*wscale*cspread}
Cw_mod0 mod0 vss {1f*wscale*cspread}
Cw_mod1 mod1 vss {1f*wscale*cspread}
Cw_mod2 mod2 vss {1f*wscale*cspread}
Cw_c3 c3 vss {0.15f*wscale*cspread}

* The flop delays mod0 by one input period, so out rises exactly M input
* edges after the first edge that follows release. Its clock is gated like
* the cells' own.
Npci clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnci clkb clk vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npck ck clkb vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Npckr ck rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnck ck clkb g1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nnckr g1 rstb vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Npcb ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nncb ckb ck vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot1n mod0 ckb fom1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot1p mod0 ck fom1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog1p fom2 fom1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog1q fom2 rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog1n fom2 fom1 fog1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog1m fog1 rstb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog2p fof1 fom2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog2n fof1 fom2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot2n fof1 ck fom1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot2p fof1 ckb fom1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot3n fom2 ck fos1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot3p fom2 ckb fos1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog3p late fos1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfog3n late fos1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfog4p fof2 late vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfog4n fof2 late vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot4n fof2 ckb fos1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfot4p fof2 ck fos1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* out drives the 1 fF wire and the detector input
Npo out late vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nno out late vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}

Cw_clkb clkb vss {0.15f*wscale*cspread}
Cw_ck ck vss {0.15f*wscale*cspread}
Cw_g1 g1 vss {0.15f*wscale*cspread}
Cw_ckb ckb vss {0.15f*wscale*cspread}
Cw_late late vss {0.15f*wscale*cspread}
Cw_fom1 fom1 vss {0.15f*wscale*cspread}
Cw_fom2 fom2 vss {0.15f*wscale*cspread}
Cw_fof1 fof1 vss {0.15f*wscale*cspread}
Cw_fos1 fos1 vss {0.15f*wscale*cspread}
Cw_fof2 fof2 vss {0.15f*wscale*cspread}
Cw_fog1 fog1 vss {0.15f*wscale*cspread}
.ends divm
