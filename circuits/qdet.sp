* Quadrature detector
.subckt qdet i q ib qb up dn vdd vss

* Both networks of each gate are pairs of two-high stacks on the true and complement
* phases, so the rising and the falling output see the same stack and node loading.

* up gate, yu = not(i.qb + ib.q)
Nyu_n1 yu i nu1 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i.qb stack, one fin as each phase already drives four lane loads
Nyu_n2 nu1 qb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_n3 yu qb nu2 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin with the order swapped, so either input edge sees the same stack
Nyu_n4 nu2 i vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_n5 yu ib nu3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ ib.q stack
Nyu_n6 nu3 q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_n7 yu q nu4 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin with the order swapped
Nyu_n8 nu4 ib vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_p1 yu ib pu1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ ib and qb low, that is i.q, pulls up
Nyu_p2 pu1 qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_p3 yu qb pu2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin with the order swapped
Nyu_p4 pu2 ib vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_p5 yu i pu3 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i and q low, that is ib.qb, pulls up
Nyu_p6 pu3 q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyu_p7 yu q pu4 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ twin with the order swapped
Nyu_p8 pu4 i vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* dn gate, yd = not(ib.qb + i.q)
Nyd_n1 yd ib nd1 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same stacks as the up gate with true and complement of i exchanged
Nyd_n2 nd1 qb vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n3 yd qb nd2 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n4 nd2 ib vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n5 yd i nd3 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n6 nd3 q vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n7 yd q nd4 vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_n8 nd4 i vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p1 yd ib pd1 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ ib and q low, that is i.qb, pulls up
Nyd_p2 pd1 q vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p3 yd q pd2 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p4 pd2 ib vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p5 yd i pd3 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ i and qb low, that is ib.q, pulls up
Nyd_p6 pd3 qb vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p7 yd qb pd4 vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}
Nyd_p8 pd4 i vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}

* output inverters
Nup_n up yu vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ balanced like the gate, so the two stages' rise-fall skews cancel
Nup_p up yu vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ balanced like the gate, so the two stages' rise-fall skews cancel
Ndn_n dn yd vss vss nmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the up inverter
Ndn_p dn yd vdd vdd pmos_lvt nfin=1 l=20n delvtrand={dvt_sigma*agauss(0,1,1)}  $ same as the up inverter

* wire loads
Cw_yu yu vss {0.15f*wire_scale}
Cw_yd yd vss {0.15f*wire_scale}
Cw_nu1 nu1 vss {0.15f*wire_scale}
Cw_nu2 nu2 vss {0.15f*wire_scale}
Cw_nu3 nu3 vss {0.15f*wire_scale}
Cw_nu4 nu4 vss {0.15f*wire_scale}
Cw_pu1 pu1 vss {0.15f*wire_scale}
Cw_pu2 pu2 vss {0.15f*wire_scale}
Cw_pu3 pu3 vss {0.15f*wire_scale}
Cw_pu4 pu4 vss {0.15f*wire_scale}
Cw_nd1 nd1 vss {0.15f*wire_scale}
Cw_nd2 nd2 vss {0.15f*wire_scale}
Cw_nd3 nd3 vss {0.15f*wire_scale}
Cw_nd4 nd4 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}
Cw_pd3 pd3 vss {0.15f*wire_scale}
Cw_pd4 pd4 vss {0.15f*wire_scale}
.ends qdet
