* second-order loop filter with hold and tap ladder
.subckt lf vctrl vmid hold vtap0 vtap1 vdd vss

Rz vctrl c1t {22k*rspread}
C1 c1t vss {5.2p*cspread}
C2 vctrl vss {130f*cspread}

* ladder, 14 x 100 ohm: t7 = vdd/2, t6 and t8 one step below and above
* Low resistance because C1 charges from it through one mux and one hold switch in 40 ns.
Rl1 vdd t13 {100*rspread}
Rl2 t13 t12 {100*rspread}
Rl3 t12 t11 {100*rspread}
Rl4 t11 t10 {100*rspread}
Rl5 t10 t9 {100*rspread}
Rl6 t9 t8 {100*rspread}
Rl7 t8 vmid {100*rspread}
Rl8 vmid t6 {100*rspread}
Rl9 t6 t5 {100*rspread}
Rl10 t5 t4 {100*rspread}
Rl11 t4 t3 {100*rspread}
Rl12 t3 t2 {100*rspread}
Rl13 t2 t1 {100*rspread}
Rl14 t1 vss {100*rspread}

* hold buffers and tap select: 01 low step, 10 high step, 00 and 11 mid, every select low while hold is low
Nhip holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nhin holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nhgp holdg holdb vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nhgn holdg holdb vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nv0p v0b vtap0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv0n v0b vtap0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv1p v1b vtap1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv1n v1b vtap1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6p1 s6x v0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6p2 s6y vtap1 s6x vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6p3 s6 holdb s6y vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6n1 s6 v0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6n2 s6 vtap1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6n3 s6 holdb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8p1 s8x vtap0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8p2 s8y v1b s8x vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8p3 s8 holdb s8y vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8n1 s8 vtap0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8n2 s8 v1b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8n3 s8 holdb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7p1 s7x s6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7p2 s7y s8 s7x vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7p3 s7 holdb s7y vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7n1 s7 s6 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7n2 s7 s8 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7n3 s7 holdb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6ip s6b s6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6in s6b s6 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7ip s7b s7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7in s7b s7 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8ip s8b s8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8in s8b s8 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* tap mux, 500 ohm transmission gates
Nm6n t6 s6 vh vss nmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nm6p t6 s6b vh vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nm7n vmid s7 vh vss nmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nm7p vmid s7b vh vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nm8n t8 s8 vh vss nmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nm8p t8 s8b vh vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}

* hold switches on vctrl and on C1's top plate
* While hold is low, vh is pulled to vdd and the mux is open, so no switch idles at zero drain-source
* voltage: there BSIM-CMG's gate tunnelling split stalled the transient. Only nmos switches, so the off
* ones see a gate below both terminals and leak little. The slvt devices stay under 1 kohm at ss, 0.665 V.
Nvhup vh hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nhv vh holdg vctrl vss nmos_slvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nhc vh holdg c1t vss nmos_slvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}

* wire loads
Cw_c1t c1t vss {0.15f*wscale*cspread}
Cw_holdb holdb vss {0.15f*wscale*cspread}
Cw_holdg holdg vss {0.15f*wscale*cspread}
Cw_s6 s6 vss {0.15f*wscale*cspread}
Cw_s7 s7 vss {0.15f*wscale*cspread}
Cw_s8 s8 vss {0.15f*wscale*cspread}
Cw_s6b s6b vss {0.15f*wscale*cspread}
Cw_s7b s7b vss {0.15f*wscale*cspread}
Cw_s8b s8b vss {0.15f*wscale*cspread}
Cw_s6x s6x vss {0.15f*wscale*cspread}
Cw_s7x s7x vss {0.15f*wscale*cspread}
Cw_s8x s8x vss {0.15f*wscale*cspread}
Cw_s6y s6y vss {0.15f*wscale*cspread}
Cw_s7y s7y vss {0.15f*wscale*cspread}
Cw_s8y s8y vss {0.15f*wscale*cspread}
Cw_t1 t1 vss {0.15f*wscale*cspread}
Cw_t2 t2 vss {0.15f*wscale*cspread}
Cw_t3 t3 vss {0.15f*wscale*cspread}
Cw_t4 t4 vss {0.15f*wscale*cspread}
Cw_t5 t5 vss {0.15f*wscale*cspread}
Cw_t6 t6 vss {0.15f*wscale*cspread}
Cw_t8 t8 vss {0.15f*wscale*cspread}
Cw_t9 t9 vss {0.15f*wscale*cspread}
Cw_t10 t10 vss {0.15f*wscale*cspread}
Cw_t11 t11 vss {0.15f*wscale*cspread}
Cw_t12 t12 vss {0.15f*wscale*cspread}
Cw_t13 t13 vss {0.15f*wscale*cspread}
Cw_v0b v0b vss {0.15f*wscale*cspread}
Cw_v1b v1b vss {0.15f*wscale*cspread}
Cw_vh vh vss {0.15f*wscale*cspread}
.ends lf
