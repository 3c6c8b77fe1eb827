* FTRIM switched-capacitor bank
.subckt capbank node ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine vdd vss
* The bank is built of one unit cell: a switch from the ring node to the cell's own
* net, 0.82 fF from that net to vss with 0.15 fF of wire on it, a pull-down that
* holds the net at vss while the cell is off, and a buffer of two inverters that
* drives the switch gate from the code line. Bit k is 2^k cells and the fine cell
* is one, so every code step adds the same cell and a carry moves as far as a fine
* step.
*
* Each bit below is written as the exact parallel combination of its 2^k cells:
* capacitor, wire and every device scaled by 2^k, junction areas and perimeters
* included. The cells of a bit share their node and gate, so their own nets move
* together and merging them changes nothing (a lumped 4-cell switch matched four
* separate cells to 1e-7 in charge).
*
* The switch sits on the node side so that an off cell leaves only the switch's
* drain on the ring node. With the switch on the capacitor's bottom plate, the
* 127 cell wires in series with their capacitors held the fastest band at ss,
* 105 C near 4.15 GHz.
* The local buffer holds each switch gate against the ring swing coupled through
* its drain. A shared 1 kOhm driver on each code line let the wide bits' gates
* ripple, and the 31 to 32 and 63 to 64 steps came out 8 to 11 % short.
* The pull-down keeps an off cell's net from floating at whatever level it held
* when the cell turned off, so the off load does not depend on history.
* 0.82 fF is the mean LSB of the per-bit bank this one replaced; one fin for every
* device, the smallest that the kit allows.

* bit 0, 1 cell
Nb0a f0b ftrim0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nb0b f0b ftrim0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nb0c g0 f0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nb0d g0 f0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsw0 node g0 x0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npd0 x0 f0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
C0 x0 vss {0.82f*cspread}

* bit 1, 2 cells
Nb1a f1b ftrim1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nb1b f1b ftrim1 vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nb1c g1 f1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nb1d g1 f1b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Nsw1 node g1 x1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Npd1 x1 f1b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
C1 x1 vss {2*0.82f*cspread}

* bit 2, 4 cells
Nb2a f2b ftrim2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Nb2b f2b ftrim2 vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Nb2c g2 f2b vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Nb2d g2 f2b vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Nsw2 node g2 x2 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Npd2 x2 f2b vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
C2 x2 vss {4*0.82f*cspread}

* bit 3, 8 cells
Nb3a f3b ftrim3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Nb3b f3b ftrim3 vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Nb3c g3 f3b vdd vdd pmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Nb3d g3 f3b vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Nsw3 node g3 x3 vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Npd3 x3 f3b vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
C3 x3 vss {8*0.82f*cspread}

* bit 4, 16 cells
Nb4a f4b ftrim4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Nb4b f4b ftrim4 vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Nb4c g4 f4b vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Nb4d g4 f4b vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Nsw4 node g4 x4 vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Npd4 x4 f4b vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
C4 x4 vss {16*0.82f*cspread}

* bit 5, 32 cells
Nb5a f5b ftrim5 vdd vdd pmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Nb5b f5b ftrim5 vss vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Nb5c g5 f5b vdd vdd pmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Nb5d g5 f5b vss vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Nsw5 node g5 x5 vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Npd5 x5 f5b vss vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
C5 x5 vss {32*0.82f*cspread}

* bit 6, 64 cells
Nb6a f6b ftrim6 vdd vdd pmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Nb6b f6b ftrim6 vss vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Nb6c g6 f6b vdd vdd pmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Nb6d g6 f6b vss vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Nsw6 node g6 x6 vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Npd6 x6 f6b vss vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
C6 x6 vss {64*0.82f*cspread}

* fine cell, 1 cell
Nbfa ffb fine vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nbfb ffb fine vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nbfc gf ffb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nbfd gf ffb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nswf node gf xf vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdf xf ffb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Cf xf vss {0.82f*cspread}

* wire loads, 0.15 fF a cell on each of its nets
Cw_x0 x0 vss {0.15f*wscale*cspread}
Cw_x1 x1 vss {2*0.15f*wscale*cspread}
Cw_x2 x2 vss {4*0.15f*wscale*cspread}
Cw_x3 x3 vss {8*0.15f*wscale*cspread}
Cw_x4 x4 vss {16*0.15f*wscale*cspread}
Cw_x5 x5 vss {32*0.15f*wscale*cspread}
Cw_x6 x6 vss {64*0.15f*wscale*cspread}
Cw_xf xf vss {0.15f*wscale*cspread}
Cw_f0b f0b vss {0.15f*wscale*cspread}
Cw_g0 g0 vss {0.15f*wscale*cspread}
Cw_f1b f1b vss {2*0.15f*wscale*cspread}
Cw_g1 g1 vss {2*0.15f*wscale*cspread}
Cw_f2b f2b vss {4*0.15f*wscale*cspread}
Cw_g2 g2 vss {4*0.15f*wscale*cspread}
Cw_f3b f3b vss {8*0.15f*wscale*cspread}
Cw_g3 g3 vss {8*0.15f*wscale*cspread}
Cw_f4b f4b vss {16*0.15f*wscale*cspread}
Cw_g4 g4 vss {16*0.15f*wscale*cspread}
Cw_f5b f5b vss {32*0.15f*wscale*cspread}
Cw_g5 g5 vss {32*0.15f*wscale*cspread}
Cw_f6b f6b vss {64*0.15f*wscale*cspread}
Cw_g6 g6 vss {64*0.15f*wscale*cspread}
Cw_ffb ffb vss {0.15f*wscale*cspread}
Cw_gf gf vss {0.15f*wscale*cspread}
.ends capbank
