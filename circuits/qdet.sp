* Quadrature detector
.subckt qdet i q ib qb up dn vdd vss

* up gate, yu = not(i.qb + ib.q)
Nyu_n1 yu i nu1 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i on top here and at the bottom of the twin stack, so either input edge sees the same stack
Nyu_n2 nu1 qb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin, each phase already drives four lane loads
Nyu_n3 yu qb nu2 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the i.qb stack with the order swapped
Nyu_n4 nu2 i vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the i.qb stack with the order swapped
Nyu_n5 yu ib nu3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ ib.q stack, the mirror image of i.qb
Nyu_n6 nu3 q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ ib.q stack, the mirror image of i.qb
Nyu_n7 yu q nu4 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the ib.q stack with the order swapped
Nyu_n8 nu4 ib vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the ib.q stack with the order swapped
Nyu_p1 pu1 i vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (i|qb) group at the supply end of this branch
Nyu_p2 pu1 qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (i|qb) group at the supply end of this branch
Nyu_p3 yu ib pu1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (ib|q) group at the output end of this branch
Nyu_p4 yu q pu1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (ib|q) group at the output end of this branch
Nyu_p5 pu2 ib vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped, so every input has one device at each end
Nyu_p6 pu2 q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped, so every input has one device at each end
Nyu_p7 yu i pu2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped, so every input has one device at each end
Nyu_p8 yu qb pu2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped, so every input has one device at each end

* dn gate, yd = not(ib.qb + i.q)
Nyd_n1 yd ib nd1 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same stack as the up gate with true and complement exchanged
Nyd_n2 nd1 qb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same stack as the up gate with true and complement exchanged
Nyd_n3 yd qb nd2 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the ib.qb stack with the order swapped
Nyd_n4 nd2 ib vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the ib.qb stack with the order swapped
Nyd_n5 yd i nd3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i.q stack, the mirror image of ib.qb
Nyd_n6 nd3 q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i.q stack, the mirror image of ib.qb
Nyd_n7 yd q nd4 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the i.q stack with the order swapped
Nyd_n8 nd4 i vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin of the i.q stack with the order swapped
Nyd_p1 pd1 ib vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (ib|qb) group at the supply end of this branch
Nyd_p2 pd1 qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (ib|qb) group at the supply end of this branch
Nyd_p3 yd i pd1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (i|q) group at the output end of this branch
Nyd_p4 yd q pd1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ (i|q) group at the output end of this branch
Nyd_p5 pd2 i vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped
Nyd_p6 pd2 q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped
Nyd_p7 yd ib pd2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped
Nyd_p8 yd qb pd2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin branch with the groups swapped

* output inverters
Nup_n up yu vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ one fin drives the pump switch gates
Nup_p up yu vdd vdd pmos_lvt nfin=1 l=35n delvtrand={dvt_sigma*agauss(0,1,1)}  $ 35 nm delays the rise by the 1.2 ps the gate's PMOS stacks lose, for 50% duty at tt
Ndn_n dn yd vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the up inverter
Ndn_p dn yd vdd vdd pmos_lvt nfin=1 l=35n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the up inverter

* wire loads
Cw_yu yu vss {0.15f*wire_scale}
Cw_yd yd vss {0.15f*wire_scale}
Cw_nu1 nu1 vss {0.15f*wire_scale}
Cw_nu2 nu2 vss {0.15f*wire_scale}
Cw_nu3 nu3 vss {0.15f*wire_scale}
Cw_nu4 nu4 vss {0.15f*wire_scale}
Cw_pu1 pu1 vss {0.15f*wire_scale}
Cw_pu2 pu2 vss {0.15f*wire_scale}
Cw_nd1 nd1 vss {0.15f*wire_scale}
Cw_nd2 nd2 vss {0.15f*wire_scale}
Cw_nd3 nd3 vss {0.15f*wire_scale}
Cw_nd4 nd4 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}
.ends qdet
