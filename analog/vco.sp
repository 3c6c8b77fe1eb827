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

* code line drivers
* Each code line is buffered once, next to the banks, by two inverters. The second
* drives the switch gates of every bank on the line and holds them against the ring
* swing coupled through the switch drains; the first gives the pull-downs their
* inverse. A bare line through 1 kOhm let the wide bits' gates ripple (31 to 32 and
* 63 to 64 came out 8 to 11 % short).
* Bit k drives 2^k switch fins on each of three nodes, so both stages have 3 2^k fins,
* the same fins per switch fin as the per-cell buffers that this pair replaces.
* fine0 drives one bank and fine1 two, with one and two fins.
Nftrim0p1 ftrim0b ftrim0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nftrim0n1 ftrim0b ftrim0 vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nftrim0p2 ftrim0g ftrim0b vdd vdd pmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nftrim0n2 ftrim0g ftrim0b vss vss nmos_lvt l=20n nfin=3 asej={3*7.29e-16} adej={3*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nftrim1p1 ftrim1b ftrim1 vdd vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nftrim1n1 ftrim1b ftrim1 vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nftrim1p2 ftrim1g ftrim1b vdd vdd pmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nftrim1n2 ftrim1g ftrim1b vss vss nmos_lvt l=20n nfin=6 asej={6*7.29e-16} adej={6*7.29e-16} psej={14*27e-9} pdej={14*27e-9}
Nftrim2p1 ftrim2b ftrim2 vdd vdd pmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Nftrim2n1 ftrim2b ftrim2 vss vss nmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Nftrim2p2 ftrim2g ftrim2b vdd vdd pmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Nftrim2n2 ftrim2g ftrim2b vss vss nmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Nftrim3p1 ftrim3b ftrim3 vdd vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nftrim3n1 ftrim3b ftrim3 vss vss nmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nftrim3p2 ftrim3g ftrim3b vdd vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nftrim3n2 ftrim3g ftrim3b vss vss nmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nftrim4p1 ftrim4b ftrim4 vdd vdd pmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
Nftrim4n1 ftrim4b ftrim4 vss vss nmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
Nftrim4p2 ftrim4g ftrim4b vdd vdd pmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
Nftrim4n2 ftrim4g ftrim4b vss vss nmos_lvt l=20n nfin=48 asej={48*7.29e-16} adej={48*7.29e-16} psej={98*27e-9} pdej={98*27e-9}
Nftrim5p1 ftrim5b ftrim5 vdd vdd pmos_lvt l=20n nfin=96 asej={96*7.29e-16} adej={96*7.29e-16} psej={194*27e-9} pdej={194*27e-9}
Nftrim5n1 ftrim5b ftrim5 vss vss nmos_lvt l=20n nfin=96 asej={96*7.29e-16} adej={96*7.29e-16} psej={194*27e-9} pdej={194*27e-9}
Nftrim5p2 ftrim5g ftrim5b vdd vdd pmos_lvt l=20n nfin=96 asej={96*7.29e-16} adej={96*7.29e-16} psej={194*27e-9} pdej={194*27e-9}
Nftrim5n2 ftrim5g ftrim5b vss vss nmos_lvt l=20n nfin=96 asej={96*7.29e-16} adej={96*7.29e-16} psej={194*27e-9} pdej={194*27e-9}
Nftrim6p1 ftrim6b ftrim6 vdd vdd pmos_lvt l=20n nfin=192 asej={192*7.29e-16} adej={192*7.29e-16} psej={386*27e-9} pdej={386*27e-9}
Nftrim6n1 ftrim6b ftrim6 vss vss nmos_lvt l=20n nfin=192 asej={192*7.29e-16} adej={192*7.29e-16} psej={386*27e-9} pdej={386*27e-9}
Nftrim6p2 ftrim6g ftrim6b vdd vdd pmos_lvt l=20n nfin=192 asej={192*7.29e-16} adej={192*7.29e-16} psej={386*27e-9} pdej={386*27e-9}
Nftrim6n2 ftrim6g ftrim6b vss vss nmos_lvt l=20n nfin=192 asej={192*7.29e-16} adej={192*7.29e-16} psej={386*27e-9} pdej={386*27e-9}
Nfine0p1 fine0b fine0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfine0n1 fine0b fine0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfine0p2 fine0g fine0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfine0n2 fine0g fine0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nfine1p1 fine1b fine1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfine1n1 fine1b fine1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfine1p2 fine1g fine1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nfine1n2 fine1g fine1b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}

* banks, one of each on every node; fine code = fine0 + 2 fine1, in thirds of an FTRIM step
Xc0 n0 ftrim0g ftrim1g ftrim2g ftrim3g ftrim4g ftrim5g ftrim6g fine0g ftrim0b ftrim1b ftrim2b ftrim3b ftrim4b ftrim5b ftrim6b fine0b vdd vss capbank
Xc1 n1 ftrim0g ftrim1g ftrim2g ftrim3g ftrim4g ftrim5g ftrim6g fine1g ftrim0b ftrim1b ftrim2b ftrim3b ftrim4b ftrim5b ftrim6b fine1b vdd vss capbank
Xc2 n2 ftrim0g ftrim1g ftrim2g ftrim3g ftrim4g ftrim5g ftrim6g fine1g ftrim0b ftrim1b ftrim2b ftrim3b ftrim4b ftrim5b ftrim6b fine1b vdd vss capbank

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

* code line runs from each driver to the three banks, about 1 fF each
Cw_ftrim0b ftrim0b vss {1f*wscale*cspread}
Cw_ftrim0g ftrim0g vss {1f*wscale*cspread}
Cw_ftrim1b ftrim1b vss {1f*wscale*cspread}
Cw_ftrim1g ftrim1g vss {1f*wscale*cspread}
Cw_ftrim2b ftrim2b vss {1f*wscale*cspread}
Cw_ftrim2g ftrim2g vss {1f*wscale*cspread}
Cw_ftrim3b ftrim3b vss {1f*wscale*cspread}
Cw_ftrim3g ftrim3g vss {1f*wscale*cspread}
Cw_ftrim4b ftrim4b vss {1f*wscale*cspread}
Cw_ftrim4g ftrim4g vss {1f*wscale*cspread}
Cw_ftrim5b ftrim5b vss {1f*wscale*cspread}
Cw_ftrim5g ftrim5g vss {1f*wscale*cspread}
Cw_ftrim6b ftrim6b vss {1f*wscale*cspread}
Cw_ftrim6g ftrim6g vss {1f*wscale*cspread}
Cw_fine0b fine0b vss {1f*wscale*cspread}
Cw_fine0g fine0g vss {1f*wscale*cspread}
Cw_fine1b fine1b vss {1f*wscale*cspread}
Cw_fine1g fine1g vss {1f*wscale*cspread}
.ends vco
