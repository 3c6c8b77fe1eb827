* ring stage
.subckt ring_inv in out vr vss
* slvt at l=40n: twice the minimum length for flicker, and slvt keeps the
* fastest band above 6 GHz at ss, 0.665 V, 105 C with every bank attached
Nmp out in vr vr pmos_slvt l=40n nfin=26 asej={26*7.29e-16} adej={26*7.29e-16} psej={54*27e-9} pdej={54*27e-9}
Nmn out in vss vss nmos_slvt l=40n nfin=26 asej={26*7.29e-16} adej={26*7.29e-16} psej={54*27e-9} pdej={54*27e-9}
.ends ring_inv
