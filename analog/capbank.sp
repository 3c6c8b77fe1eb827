* FTRIM switched-capacitor bank
.subckt capbank node ftrim0 ftrim1 ftrim2 ftrim3 ftrim4 ftrim5 ftrim6 fine ftrim0b ftrim1b ftrim2b ftrim3b ftrim4b ftrim5b ftrim6b fineb vdd vss
* The bank is built of one unit cell: a switch from the ring node to the cell's own
* net, 0.82 fF from that net to vss with 0.15 fF of wire on it, and a pull-down that
* holds the net at vss while the cell is off. Bit k is 2^k cells and the fine cell is
* one, so every code step adds the same cell and a carry moves as far as a fine step.
* Each code line comes in twice from its driver in the vco: the switch gate (ftrimk)
* and its inverse (ftrimkb) for the pull-down.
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
* The pull-down keeps an off cell's net from floating at whatever level it held
* when the cell turned off, so the off load does not depend on history.
* 0.82 fF is the mean LSB of the per-bit bank this one replaced; one fin for every
* device, the smallest that the kit allows.

* bit 0, 1 cell
Nsw0 node ftrim0 x0 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npd0 x0 ftrim0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
C0 x0 vss {0.82f*cspread}

* bit 1, 2 cells
Nsw1 node ftrim1 x1 vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
Npd1 x1 ftrim1b vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={8*27e-9} pdej={8*27e-9}
C1 x1 vss {2*0.82f*cspread}

* bit 2, 4 cells
Nsw2 node ftrim2 x2 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
Npd2 x2 ftrim2b vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={16*27e-9} pdej={16*27e-9}
C2 x2 vss {4*0.82f*cspread}

* bit 3, 8 cells
Nsw3 node ftrim3 x3 vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
Npd3 x3 ftrim3b vss vss nmos_lvt l=20n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={32*27e-9} pdej={32*27e-9}
C3 x3 vss {8*0.82f*cspread}

* bit 4, 16 cells
Nsw4 node ftrim4 x4 vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
Npd4 x4 ftrim4b vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={64*27e-9} pdej={64*27e-9}
C4 x4 vss {16*0.82f*cspread}

* bit 5, 32 cells
Nsw5 node ftrim5 x5 vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
Npd5 x5 ftrim5b vss vss nmos_lvt l=20n nfin=32 asej={32*7.29e-16} adej={32*7.29e-16} psej={128*27e-9} pdej={128*27e-9}
C5 x5 vss {32*0.82f*cspread}

* bit 6, 64 cells
Nsw6 node ftrim6 x6 vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
Npd6 x6 ftrim6b vss vss nmos_lvt l=20n nfin=64 asej={64*7.29e-16} adej={64*7.29e-16} psej={256*27e-9} pdej={256*27e-9}
C6 x6 vss {64*0.82f*cspread}

* fine cell, 1 cell
Nswf node fine xf vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Npdf xf fineb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Cf xf vss {0.82f*cspread}

* wire loads, 0.15 fF a cell on its own net and on each of its two gate lines
Cw_x0 x0 vss {0.15f*wscale*cspread}
Cw_x1 x1 vss {2*0.15f*wscale*cspread}
Cw_x2 x2 vss {4*0.15f*wscale*cspread}
Cw_x3 x3 vss {8*0.15f*wscale*cspread}
Cw_x4 x4 vss {16*0.15f*wscale*cspread}
Cw_x5 x5 vss {32*0.15f*wscale*cspread}
Cw_x6 x6 vss {64*0.15f*wscale*cspread}
Cw_xf xf vss {0.15f*wscale*cspread}
Cw_ftrim0b ftrim0b vss {0.15f*wscale*cspread}
Cw_ftrim0 ftrim0 vss {0.15f*wscale*cspread}
Cw_ftrim1b ftrim1b vss {2*0.15f*wscale*cspread}
Cw_ftrim1 ftrim1 vss {2*0.15f*wscale*cspread}
Cw_ftrim2b ftrim2b vss {4*0.15f*wscale*cspread}
Cw_ftrim2 ftrim2 vss {4*0.15f*wscale*cspread}
Cw_ftrim3b ftrim3b vss {8*0.15f*wscale*cspread}
Cw_ftrim3 ftrim3 vss {8*0.15f*wscale*cspread}
Cw_ftrim4b ftrim4b vss {16*0.15f*wscale*cspread}
Cw_ftrim4 ftrim4 vss {16*0.15f*wscale*cspread}
Cw_ftrim5b ftrim5b vss {32*0.15f*wscale*cspread}
Cw_ftrim5 ftrim5 vss {32*0.15f*wscale*cspread}
Cw_ftrim6b ftrim6b vss {64*0.15f*wscale*cspread}
Cw_ftrim6 ftrim6 vss {64*0.15f*wscale*cspread}
Cw_fineb fineb vss {0.15f*wscale*cspread}
Cw_fine fine vss {0.15f*wscale*cspread}
.ends capbank
