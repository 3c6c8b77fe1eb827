* 2/3 divider cell, static flops, hold on rstb low
.subckt div23 cin modin p rstb cout modout vdd vss
* Static master-slave flops throughout: the later cells clock at a few hundred
* MHz, where TSPC nodes leaked away within 0.5 ns. One-fin logic is enough
* because only the first cell runs fast (half the ring's rate).

* clock gate: rstb low holds ck high, so release never makes a rising edge
Npci cinb cin vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nnci cinb cin vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Npck ck cinb vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Npckr ck rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnck ck cinb g1 vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nnckr g1 rstb vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Npcb ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nncb ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Npri rst rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnri rst rstb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* swallow enable sw = p and modin
Npsw1 swb p vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npsw2 swb modin vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnsw1 swb modin s1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnsw2 s1 p vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npsw sw swb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnsw sw swb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* next A = not (A or B sw)
Npda da1 a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdb da b da1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdc da sw da1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnda da a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nndb da b da2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nndc da2 sw vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* On hold ck stays high, the master's first gate forces the state and the
* slave passes it on. A holds p, B holds 1 and en holds 1, so the first
* output comes exactly M input cycles after release.
* flop A
Nfat1n da ckb fam1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat1p da ck fam1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1p fag1 fam1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1q fag1 rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1r fam2 p fag1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1s fam2 rst fag1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1n fam2 fam1 fag2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1m fag2 rstb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1o fam2 p fag3 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag1k fag3 rst vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag2p faf1 fam2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag2n faf1 fam2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat2n faf1 ck fam1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat2p faf1 ckb fam1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat3n fam2 ck fas1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat3p fam2 ckb fas1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag3p a fas1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfag3n a fas1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfag4p faf2 a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfag4n faf2 a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat4n faf2 ckb fas1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfat4p faf2 ck fas1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
* flop B, B' = A
Nfbt1n a ckb fbm1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt1p a ck fbm1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg1p fbg1 fbm1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg1q fbm2 rst fbg1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg1n fbm2 fbm1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg1m fbm2 rst vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg2p fbf1 fbm2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg2n fbf1 fbm2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt2n fbf1 ck fbm1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt2p fbf1 ckb fbm1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt3n fbm2 ck fbs1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt3p fbm2 ckb fbs1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg3p b fbs1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfbg3n b fbs1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfbg4p fbf2 b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbg4n fbf2 b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt4n fbf2 ckb fbs1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfbt4p fbf2 ck fbs1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* next en = not (modin and not A and B)
Npde de modin vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdf de ab vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdg de b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnde de modin de1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nndf de1 ab de2 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nndg de2 b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
* flop E
Nfet1n de ckb fem1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet1p de ck fem1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg1p feg1 fem1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg1q fem2 rst feg1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg1n fem2 fem1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg1m fem2 rst vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg2p fef1 fem2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg2n fef1 fem2 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet2n fef1 ck fem1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet2p fef1 ckb fem1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet3n fem2 ck fes1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet3p fem2 ckb fes1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg3p en fes1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfeg3n en fes1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfeg4p fef2 en vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfeg4n fef2 en vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet4n fef2 ckb fes1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfet4p fef2 ck fes1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* outputs: cout drives the 1 fF wire and the next cell
Npab ab a vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nnab ab a vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npco cout ab vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nnco cout ab vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Npmo modout en vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nnmo modout en vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}

Cw_cinb cinb vss {0.15f*wscale*cspread}
Cw_ck ck vss {0.15f*wscale*cspread}
Cw_g1 g1 vss {0.15f*wscale*cspread}
Cw_ckb ckb vss {0.15f*wscale*cspread}
Cw_rst rst vss {0.15f*wscale*cspread}
Cw_swb swb vss {0.15f*wscale*cspread}
Cw_s1 s1 vss {0.15f*wscale*cspread}
Cw_sw sw vss {0.15f*wscale*cspread}
Cw_da1 da1 vss {0.15f*wscale*cspread}
Cw_da da vss {0.15f*wscale*cspread}
Cw_da2 da2 vss {0.15f*wscale*cspread}
Cw_a a vss {0.15f*wscale*cspread}
Cw_b b vss {0.15f*wscale*cspread}
Cw_de de vss {0.15f*wscale*cspread}
Cw_de1 de1 vss {0.15f*wscale*cspread}
Cw_de2 de2 vss {0.15f*wscale*cspread}
Cw_en en vss {0.15f*wscale*cspread}
Cw_ab ab vss {0.15f*wscale*cspread}
Cw_fam1 fam1 vss {0.15f*wscale*cspread}
Cw_fam2 fam2 vss {0.15f*wscale*cspread}
Cw_faf1 faf1 vss {0.15f*wscale*cspread}
Cw_fas1 fas1 vss {0.15f*wscale*cspread}
Cw_faf2 faf2 vss {0.15f*wscale*cspread}
Cw_fag1 fag1 vss {0.15f*wscale*cspread}
Cw_fag2 fag2 vss {0.15f*wscale*cspread}
Cw_fag3 fag3 vss {0.15f*wscale*cspread}
Cw_fbm1 fbm1 vss {0.15f*wscale*cspread}
Cw_fbm2 fbm2 vss {0.15f*wscale*cspread}
Cw_fbf1 fbf1 vss {0.15f*wscale*cspread}
Cw_fbs1 fbs1 vss {0.15f*wscale*cspread}
Cw_fbf2 fbf2 vss {0.15f*wscale*cspread}
Cw_fbg1 fbg1 vss {0.15f*wscale*cspread}
Cw_fem1 fem1 vss {0.15f*wscale*cspread}
Cw_fem2 fem2 vss {0.15f*wscale*cspread}
Cw_fef1 fef1 vss {0.15f*wscale*cspread}
Cw_fes1 fes1 vss {0.15f*wscale*cspread}
Cw_fef2 fef2 vss {0.15f*wscale*cspread}
Cw_feg1 feg1 vss {0.15f*wscale*cspread}
.ends div23
