* current-steering charge pump with replica amplifier
.subckt cp up upb dn dnb cpen isel0 isel1 vctrl ibias vdd vss

* switch drivers: the pump steers to vctrl only while cpen is high
* Each dummy switch follows its output switch by one inverter, so a source is never left open while it
* turns on: an open sink pulls its drain low and would then draw that charge from vctrl.
Ncpip cpenb cpen vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Ncpin cpenb cpen vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nupop1 gpo up vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nupop2 gpo cpen vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nupon1 gpo up m1 vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nupon2 m1 cpen vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nupdp gpd gpo vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Nupdn gpd gpo vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndnop1 m3 cpenb vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndnop2 gno dnb m3 vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndnon1 gno cpenb vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndnon2 gno dnb vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndndp gdd gno vdd vdd pmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}
Ndndn gdd gno vss vss nmos_lvt l=20n nfin=4 asej={4*7.29e-16} adej={4*7.29e-16} psej={10*27e-9} pdej={10*27e-9}

* segment enables: isel 00 12 units, 01 9, 10 6, 11 4 (units A 4, B 2, C 3, D 3)
* B is on unless isel = 11: its pmos switch takes enb, its nmos switch enbb.
Nsdp1 m5 isel0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsdp2 end isel1 m5 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsdn1 end isel0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsdn2 end isel1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsdip endb end vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsdin endb end vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nscp enc isel1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nscn enc isel1 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbip i0b isel0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbin i0b isel0 vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbn1 enb isel0 isel1 vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbp1 enb i0b isel1 vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbn2 enb i0b vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbp3 enbb enb vdd vdd pmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}
Nsbn3 enbb enb vss vss nmos_lvt l=20n nfin=1 asej={1*7.29e-16} adej={1*7.29e-16} psej={4*27e-9} pdej={4*27e-9}

* up sources, 5 x ibias: 120 fins against the 24-fin diode, long and wide for headroom and output resistance
* Every branch has its series switch, also the diode's and unit A's (always on), so all see the same drop.
Npsw0 pq0 vss vdd vdd pmos_lvt l=20n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Npdio ibias ibias pq0 vdd pmos_lvt l=60n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
NpswA pqa vss vdd vdd pmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
NpA sp ibias pqa vdd pmos_lvt l=60n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
NpswB pqb enb vdd vdd pmos_lvt l=20n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={42*27e-9} pdej={42*27e-9}
NpB sp ibias pqb vdd pmos_lvt l=60n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={42*27e-9} pdej={42*27e-9}
NpswC pqc isel1 vdd vdd pmos_lvt l=20n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NpC sp ibias pqc vdd pmos_lvt l=60n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NpswD pqd endb vdd vdd pmos_lvt l=20n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NpD sp ibias pqd vdd pmos_lvt l=60n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}

* down sinks, gate vgn from the replica amplifier
NnswA nqa vdd vss vss nmos_lvt l=20n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
NnA sn vgn nqa vss nmos_lvt l=60n nfin=40 asej={40*7.29e-16} adej={40*7.29e-16} psej={82*27e-9} pdej={82*27e-9}
NnswB nqb enbb vss vss nmos_lvt l=20n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={42*27e-9} pdej={42*27e-9}
NnB sn vgn nqb vss nmos_lvt l=60n nfin=20 asej={20*7.29e-16} adej={20*7.29e-16} psej={42*27e-9} pdej={42*27e-9}
NnswC nqc enc vss vss nmos_lvt l=20n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NnC sn vgn nqc vss nmos_lvt l=60n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NnswD nqd end vss vss nmos_lvt l=20n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}
NnD sn vgn nqd vss nmos_lvt l=60n nfin=30 asej={30*7.29e-16} adej={30*7.29e-16} psej={62*27e-9} pdej={62*27e-9}

* steering switches
Nswuo vctrl gpo sp vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nswud vdm gpd sp vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nswdo vctrl gno sn vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nswdd vdm gdd sn vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}

* replica branch: a full pump, always on, with the same switch drops
* The trim amplifier sets vgn so that this branch balances with rep at vctrl. It is kept apart from the
* dummy node because steering pulses push vdm around: with one node for both, a long dn pulse drove vgn
* to the rail and the sinks took some 150 ns to recover.
Nrpsw rq vss vdd vdd pmos_lvt l=20n nfin=120 asej={120*7.29e-16} adej={120*7.29e-16} psej={242*27e-9} pdej={242*27e-9}
Nrp rsp ibias rq vdd pmos_lvt l=60n nfin=120 asej={120*7.29e-16} adej={120*7.29e-16} psej={242*27e-9} pdej={242*27e-9}
Nrps rep vss rsp vdd pmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nrns rep vdd rsn vss nmos_lvt l=20n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nrn rsn vgn rnq vss nmos_lvt l=60n nfin=120 asej={120*7.29e-16} adej={120*7.29e-16} psej={242*27e-9} pdej={242*27e-9}
Nrnsw rnq vdd vss vss nmos_lvt l=20n nfin=120 asej={120*7.29e-16} adej={120*7.29e-16} psej={242*27e-9} pdej={242*27e-9}

* amplifier tails, 9 uA for the trim and 9 uA for the dummy buffer
* The slvt pairs in weak inversion keep some gain down to vctrl = 0.18 V.
Npsw1 pq1 vss vdd vdd pmos_lvt l=20n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Npt nbt ibias pq1 vdd pmos_lvt l=60n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
Nbt nbt nbt vss vss nmos_lvt l=60n nfin=12 asej={12*7.29e-16} adej={12*7.29e-16} psej={26*27e-9} pdej={26*27e-9}
* 24 fins: the trim tail slews vgn and its Miller capacitor at power-up
Ntl tl nbt vss vss nmos_lvt l=60n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}
Ntl2 tl2 nbt vss vss nmos_lvt l=60n nfin=24 asej={24*7.29e-16} adej={24*7.29e-16} psej={50*27e-9} pdej={50*27e-9}

* trim amplifier: rep above vctrl raises vgn
Na da rep tl vss nmos_slvt l=40n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nb db vctrl tl vss nmos_slvt l=40n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nla da da vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nlb db db vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Noa vgn da vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nob dm db vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nmd dm dm vss vss nmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nmo vgn dm vss vss nmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
* Miller compensation across the replica sink (150 fF from vgn to rep) gives 60 degrees or more at
* every corner, and 0.5 pF to ground keeps the steering kicks on vgn out of the down current.
* The first cut held vgn with 2 pF to ground alone, which the 4.5 uA tail slewed at 2.3 mV/ns,
* so the sinks reached their current about 100 ns after the supply and a pump enabled sooner gave up
* charge where the detector asked for down. Now vgn is within 1 mV of its value 21 ns after the
* supply at ss_hot.
Cm vgn rep {150f*cspread}
Cc vgn vss {0.5p*cspread}
* 0.3 pF on the sources' shared gate holds the steering kicks; 1 pF was still 3 mV short 30 ns after
* the supply at ss_hot
Cib ibias vss {0.3p*cspread}

* dummy buffer: a unity-gain follower holds vdm at vctrl, Cdm takes the steering pulses
Nfa fa vctrl tl2 vss nmos_slvt l=40n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nfb vdm vdm tl2 vss nmos_slvt l=40n nfin=16 asej={16*7.29e-16} adej={16*7.29e-16} psej={34*27e-9} pdej={34*27e-9}
Nfla fa fa vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Nflb vdm fa vdd vdd pmos_lvt l=60n nfin=8 asej={8*7.29e-16} adej={8*7.29e-16} psej={18*27e-9} pdej={18*27e-9}
Cdm vdm vss {300f*cspread}

* wire loads
Cw_cpenb cpenb vss {0.15f*wscale*cspread}
Cw_gpo gpo vss {0.15f*wscale*cspread}
Cw_gpd gpd vss {0.15f*wscale*cspread}
Cw_gno gno vss {0.15f*wscale*cspread}
Cw_gdd gdd vss {0.15f*wscale*cspread}
Cw_m1 m1 vss {0.15f*wscale*cspread}
Cw_m3 m3 vss {0.15f*wscale*cspread}
Cw_end end vss {0.15f*wscale*cspread}
Cw_endb endb vss {0.15f*wscale*cspread}
Cw_enc enc vss {0.15f*wscale*cspread}
Cw_enbb enbb vss {0.15f*wscale*cspread}
Cw_enb enb vss {0.15f*wscale*cspread}
Cw_m5 m5 vss {0.15f*wscale*cspread}
Cw_i0b i0b vss {0.15f*wscale*cspread}
Cw_pq0 pq0 vss {0.15f*wscale*cspread}
Cw_pqa pqa vss {0.15f*wscale*cspread}
Cw_pqb pqb vss {0.15f*wscale*cspread}
Cw_pqc pqc vss {0.15f*wscale*cspread}
Cw_pqd pqd vss {0.15f*wscale*cspread}
Cw_sp sp vss {0.15f*wscale*cspread}
Cw_nqa nqa vss {0.15f*wscale*cspread}
Cw_nqb nqb vss {0.15f*wscale*cspread}
Cw_nqc nqc vss {0.15f*wscale*cspread}
Cw_nqd nqd vss {0.15f*wscale*cspread}
Cw_sn sn vss {0.15f*wscale*cspread}
Cw_vdm vdm vss {0.15f*wscale*cspread}
Cw_pq1 pq1 vss {0.15f*wscale*cspread}
Cw_nbt nbt vss {0.15f*wscale*cspread}
Cw_tl tl vss {0.15f*wscale*cspread}
Cw_da da vss {0.15f*wscale*cspread}
Cw_db db vss {0.15f*wscale*cspread}
Cw_dm dm vss {0.15f*wscale*cspread}
Cw_vgn vgn vss {0.15f*wscale*cspread}
Cw_rq rq vss {0.15f*wscale*cspread}
Cw_rsp rsp vss {0.15f*wscale*cspread}
Cw_rep rep vss {0.15f*wscale*cspread}
Cw_rsn rsn vss {0.15f*wscale*cspread}
Cw_rnq rnq vss {0.15f*wscale*cspread}
Cw_tl2 tl2 vss {0.15f*wscale*cspread}
Cw_fa fa vss {0.15f*wscale*cspread}
.ends cp
