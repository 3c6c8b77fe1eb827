* second-order loop filter with hold, tap ladder and reference divider
.subckt lf vctrl vmid hold vtap0 vtap1 vdd vss vrefhi vreflo c1t

Rz vctrl c1t {22k*rspread}
C1 c1t vss {5.2p*cspread}
C2 vctrl vss {130f*cspread}

* ladder, 14 x 100 ohm: t7 = vdd/2, t6 and t8 one step below and above
* Low resistance because C1 charges from it through the mux and two switches in 40 ns.
* The step below vdd/2 is split in four, so q1 to q3 lie vdd/56 apart: the hold sits at q1, the
* window's frequency centre, because the ring tunes faster below vdd/2 than above it.
* The ladder draws 0.5 mA, so it is on only while hold is high. Off, it floats up to vdd through
* its own resistors, which keeps every mux node defined with no switch idling near vdd/2.
Rl1 vdd t13 {100*rspread}
Rl2 t13 t12 {100*rspread}
Rl3 t12 t11 {100*rspread}
Rl4 t11 t10 {100*rspread}
Rl5 t10 t9 {100*rspread}
Rl6 t9 t8 {100*rspread}
Rl7 t8 t7 {100*rspread}
Rl8a t7 q1 {25*rspread}
Rl8b q1 q2 {25*rspread}
Rl8c q2 q3 {25*rspread}
Rl8d q3 t6 {25*rspread}
Rl9 t6 t5 {100*rspread}
Rl10 t5 t4 {100*rspread}
Rl11 t4 t3 {100*rspread}
Rl12 t3 t2 {100*rspread}
Rl13 t2 t1 {100*rspread}
* 10 ohm short of the others: the switch below makes up the rest (10.3 ohm at tt, 7.8 to
* 14.1 ohm over the corners, where rspread moves the ladder the same way), so the taps stay
* within 0.6 mV of their places
Rl14 t1 t0 {90*rspread}
Nlsw t0 ladon vss vss nmos_lvt l=20n nfin=512 asej={512*7.29e-16} adej={512*7.29e-16} psej={1026*27e-9} pdej={1026*27e-9}

* ladder switch drive, its own pair so that hold and holdb keep their load
Nlip ladb hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nlin ladb hold vss vss nmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nlgp ladon ladb vdd vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nlgn ladon ladb vss vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}

* reference divider, 140 kohm in 6 + 1 + 1 + 6: vmid, and the window thresholds at vdd/2 -+ vdd/14
* The off varactor segments at vfix take about 1 fC peak to peak each ring cycle (all seven
* units off, tt, 6.3 GHz) and 15 to 18 nA on average, so 2 pF holds vmid to 0.5 mV of ripple
* and 0.6 mV of offset. Turning all segments off with vctrl 50 mV below vmid moves 12 fC, a
* 6 mV dip that recovers with the divider's 70 ns time constant. KVCO changes only in
* calibration and search.
Rh1 vdd vrefhi {60k*rspread}
Rh2 vrefhi vmid {10k*rspread}
Rh3 vmid vreflo {10k*rspread}
Rh4 vreflo vss {60k*rspread}
Cmid vmid vss {2p*cspread}

* tap select: 00 hold (q1), 01 low step (t6), 10 high step (t8), 11 mid (vdd/2)
Nv0p v0b vtap0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv0n v0b vtap0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv1p v1b vtap1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nv1n v1b vtap1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6p1 m1 v0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6p2 s6 vtap1 m1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6n1 s6 v0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6n2 s6 vtap1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8p1 m2 vtap0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8p2 s8 v1b m2 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8n1 s8 vtap0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8n2 s8 v1b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7p1 m3 v0b vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7p2 s7 v1b m3 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7n1 s7 v0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7n2 s7 v1b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqp1 m4 vtap0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqp2 sq vtap1 m4 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqn1 sq vtap0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqn2 sq vtap1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6ip s6b s6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns6in s6b s6 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7ip s7b s7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns7in s7b s7 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8ip s8b s8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ns8in s8b s8 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqip sqb sq vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsqin sqb sq vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nhip holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nhin holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nhgp holdg holdb vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nhgn holdg holdb vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}

* tap mux, 250 ohm transmission gates into vm
Nm6n t6 s6 vm vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nm6p t6 s6b vm vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nm7n t7 s7 vm vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nm7p t7 s7b vm vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nm8n t8 s8 vm vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nm8p t8 s8b vm vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nmqn q1 sq vm vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nmqp q1 sqb vm vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}

* hold: vm to vh through an isolating gate, then nmos switches onto vctrl and C1's top plate
* While hold is low, vh is pulled to vdd, so no off switch idles at zero drain-source voltage.
* There, with the kit's gate tunnelling, the first pass stalled the transient (hold switches between
* vh, vctrl and C1 all near vdd/2). Only nmos switches touch vctrl and C1, so off they see a gate
* below both terminals and leak little; slvt keeps them well on at ss, 0.665 V.
Nisn vm holdg vh vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nisp vm holdb vh vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
Nvhup vh hold vdd vdd pmos_lvt l=20n nfin=2 asej={2*7.29e-16} adej={2*7.29e-16} psej={6*27e-9} pdej={6*27e-9}
Nhv vh holdg vctrl vss nmos_slvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Nhc vh holdg c1t vss nmos_slvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}

* wire loads
Cw_c1t c1t vss {0.15f*wscale*cspread}
Cw_holdb holdb vss {0.15f*wscale*cspread}
Cw_holdg holdg vss {0.15f*wscale*cspread}
Cw_m1 m1 vss {0.15f*wscale*cspread}
Cw_m2 m2 vss {0.15f*wscale*cspread}
Cw_m3 m3 vss {0.15f*wscale*cspread}
Cw_m4 m4 vss {0.15f*wscale*cspread}
Cw_s6 s6 vss {0.15f*wscale*cspread}
Cw_s7 s7 vss {0.15f*wscale*cspread}
Cw_s8 s8 vss {0.15f*wscale*cspread}
Cw_sq sq vss {0.15f*wscale*cspread}
Cw_s6b s6b vss {0.15f*wscale*cspread}
Cw_s7b s7b vss {0.15f*wscale*cspread}
Cw_s8b s8b vss {0.15f*wscale*cspread}
Cw_sqb sqb vss {0.15f*wscale*cspread}
Cw_t1 t1 vss {0.15f*wscale*cspread}
Cw_t2 t2 vss {0.15f*wscale*cspread}
Cw_t3 t3 vss {0.15f*wscale*cspread}
Cw_t4 t4 vss {0.15f*wscale*cspread}
Cw_t5 t5 vss {0.15f*wscale*cspread}
Cw_q1 q1 vss {0.15f*wscale*cspread}
Cw_q2 q2 vss {0.15f*wscale*cspread}
Cw_q3 q3 vss {0.15f*wscale*cspread}
Cw_t0 t0 vss {0.15f*wscale*cspread}
Cw_ladb ladb vss {0.15f*wscale*cspread}
Cw_ladon ladon vss {0.15f*wscale*cspread}
Cw_t6 t6 vss {0.15f*wscale*cspread}
Cw_t7 t7 vss {0.15f*wscale*cspread}
Cw_t8 t8 vss {0.15f*wscale*cspread}
Cw_t9 t9 vss {0.15f*wscale*cspread}
Cw_t10 t10 vss {0.15f*wscale*cspread}
Cw_t11 t11 vss {0.15f*wscale*cspread}
Cw_t12 t12 vss {0.15f*wscale*cspread}
Cw_t13 t13 vss {0.15f*wscale*cspread}
Cw_v0b v0b vss {0.15f*wscale*cspread}
Cw_v1b v1b vss {0.15f*wscale*cspread}
Cw_vh vh vss {0.15f*wscale*cspread}
Cw_vm vm vss {0.15f*wscale*cspread}
.ends lf
